// Control logic of the tuplatch read path.
//
// After reset release the block calibrates the sense amplifier's offset trim by a sign-magnitude
// successive approximation, one decision a clock, with column 0 selected and the calibration mode
// asserted. While the magnitude is searched, trim_half shifts the amplifier by half a step against the
// trim, so the search ends at the code nearest the offset instead of the one below it. The block then
// freezes the trim, raises ready and from then on registers the bench's requests
// every clock: one-hot row and column selects, write enable and data, and the sense amplifier's
// decision of each read into q. Requests made before ready are ignored, so nothing is written while
// the trim is being searched.

`timescale 1ns/1ps

module tuplatch_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  a_row,
    input  logic [1:0]  a_col,
    input  logic        we,
    input  logic        din,
    input  logic        dout,
    output logic [15:0] row,
    output logic [3:0]  cs,
    output logic        cal,
    output logic [5:0]  trim,
    output logic        trim_half,
    output logic        ready,
    output logic        q,
    output logic        wr_en,
    output logic        wr_data
);

    // One-hot pointer to the magnitude bit under test, zero while the sign is taken
    logic [4:0] probe;

    // Set during a normal cycle that reads, so that its decision lands in q at the next edge
    logic reading;

    logic last_decision;
    assign last_decision = cal && probe[0];

    // Calibration
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal   <= 1'b0;
            ready <= 1'b0;
            trim  <= 6'd0;
            probe <= 5'd0;
        end else if (!cal && !ready) begin
            cal <= 1'b1;
        end else if (cal && probe == 5'd0) begin
            trim  <= {dout, 5'b10000};
            probe <= 5'b10000;
        end else if (cal) begin
            // A decision that keeps the sign means the offset is not cancelled yet, so the unit stays
            trim[4:0] <= ((dout == trim[5]) ? trim[4:0] : (trim[4:0] & ~probe)) | (probe >> 1);
            probe     <= probe >> 1;
            cal       <= !last_decision;
            ready     <= last_decision;
        end
    end

    // Half step, from the first magnitude bit through the last decision
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim_half <= 1'b0;
        else
            trim_half <= cal && (probe == 5'd0 || !probe[0]);
    end

    // Requests
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            row     <= 16'd0;
            cs      <= 4'd0;
            wr_en   <= 1'b0;
            wr_data <= 1'b0;
            reading <= 1'b0;
        end else if (ready) begin
            row     <= 16'd1 << a_row;
            cs      <= 4'd1 << a_col;
            wr_en   <= we;
            wr_data <= din;
            reading <= !we;
        end else begin
            row     <= 16'd0;
            cs      <= last_decision ? 4'd0 : 4'b0001;
            wr_en   <= 1'b0;
            wr_data <= 1'b0;
            reading <= 1'b0;
        end
    end

    // Read data
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 1'b0;
        else if (reading)
            q <= dout;
    end

endmodule
