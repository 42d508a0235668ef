// Calibration record: offsets drawn with a fixed seed, each searched by tuplatch_ctrl against the model
`timescale 1ns/1ps

module tb_records;

    localparam int READY_LIMIT = 64;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dout;
    logic [15:0] row;
    logic [3:0]  cs;
    logic        cal;
    logic [5:0]  trim;
    logic        trim_half;
    logic        ready;
    logic        q;
    logic        wr_en;
    logic        wr_data;

    // Requests stay at a read of cell 0; none is registered before READY
    tuplatch_ctrl ctrl (
        .clk, .rst_n, .a_row (4'd0), .a_col (2'd0), .we (1'b0), .din (1'b0), .dout,
        .row, .cs, .cal, .trim, .trim_half, .ready, .q, .wr_en, .wr_data
    );

    tuplatch_model read_path (.clk, .row, .cs, .cal, .wr_en, .wr_data, .trim, .trim_half, .dout);

    always #2.5 clk = ~clk;

    int  draws = 2000;
    int  seed = 1;
    real sigma_mv = 8.0;
    real offset_mv;
    real v_eff;
    int  edges;

    initial begin
        void'($value$plusargs("draws=%d", draws));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("sigma_mv=%f", sigma_mv));
        if (draws < 1 || sigma_mv <= 0.0)
            $fatal(1, "tb_records: draws %0d and sigma_mv %0g must be positive", draws, sigma_mv);
        wait (read_path.sa.loaded);

        for (int draw = 0; draw < draws; draw++) begin
            offset_mv = $dist_normal(seed, 0, int'(sigma_mv * 1000.0)) / 1000.0;
            read_path.sa.v_os_mv = offset_mv;

            // One cycle of reset, released in the access
            @(negedge clk);
            #0.3;
            rst_n = 1'b0;
            @(negedge clk);
            #0.5;
            rst_n = 1'b1;

            edges = 0;
            while (ready !== 1'b1 && edges < READY_LIMIT) begin
                @(posedge clk);
                edges++;
                #0.2;
            end
            if (ready !== 1'b1)
                $fatal(1, "tb_records: draw %0d, offset %0.6f mV: no READY within %0d cycles", draw, offset_mv,
                       READY_LIMIT);

            v_eff = read_path.sa.v_eff_mv(0.0, read_path.sa.code_of(trim));
            $display("record draw=%0d offset_mv=%0.6f code=%0d residual_mv=%0.6f", draw, offset_mv,
                     read_path.sa.code_of(trim), v_eff < 0.0 ? -v_eff : v_eff);
        end
        $display("draws = %0d", draws);
        $finish;
    end

endmodule
