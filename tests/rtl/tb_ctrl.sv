// Icarus testbench of tuplatch_ctrl
`timescale 1ns/1ps

module tb_ctrl;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [3:0]  a_row = 4'd0;
    logic [1:0]  a_col = 2'd0;
    logic        we = 1'b0;
    logic        din = 1'b0;
    logic        dout = 1'b0;
    logic [15:0] row;
    logic [3:0]  cs;
    logic        cal;
    logic [5:0]  trim;
    logic        trim_half;
    logic        ready;
    logic        q;
    logic        wr_en;
    logic        wr_data;

    tuplatch_ctrl dut (.*);

    // 200 MHz, the rising edge starts precharge
    always #2.5 clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20)
                $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    // Unknown outputs once reset has been asserted, one bit each
    logic [31:0] outputs;
    logic [31:0] unknown_mask = '0;
    bit          reset_seen = 1'b0;

    assign outputs = {trim_half, wr_data, wr_en, q, ready, trim, cal, cs, row};

    always @(clk or rst_n) begin
        #0.1;
        if (reset_seen)
            for (int i = 0; i < 32; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown_mask[i] = 1'b1;
    end

    // Sense amplifier and array stand-in
    //
    // The amplifier decides after the falling edge from the trim and selects of that cycle, as the
    // analog one does. Offsets are in trim steps, positive when shorted inputs read a 1.
    real offset = 0.0;
    bit  memory [16][4];

    // The half step sits on the side opposite the one that TRIM5 selects
    function automatic real trim_shift(input logic [5:0] code, input logic half);
        real shift;
        shift = code[5] ? real'(code[4:0]) : -real'(code[4:0]);
        if (half)
            shift += code[5] ? -0.5 : 0.5;
        return shift;
    endfunction

    function automatic int one_hot_index(input logic [15:0] value);
        for (int i = 0; i < 16; i++)
            if (value == (16'd1 << i))
                return i;
        return -1;
    endfunction

    always @(negedge clk) begin
        if (cal)
            dout <= (offset - trim_shift(trim, trim_half)) > 0.0;
        else if (wr_en && one_hot_index(row) >= 0 && one_hot_index({12'd0, cs}) >= 0) begin
            memory[one_hot_index(row)][one_hot_index({12'd0, cs})] = wr_data;
            dout <= $urandom % 2;
        end else if (ready && one_hot_index(row) >= 0 && one_hot_index({12'd0, cs}) >= 0)
            dout <= memory[one_hot_index(row)][one_hot_index({12'd0, cs})];
        else
            dout <= $urandom % 2;
    end

    // Expected search result: the magnitude nearest the offset, a tie going to the smaller one on the
    // positive side and to the larger one on the negative side, where a zero input decides 0
    function automatic logic [5:0] expected_code(input real value);
        int magnitude = 0;
        if (value > 0.0) begin
            while (magnitude < 31 && value - (magnitude + 0.5) > 0.0)
                magnitude++;
            return {1'b1, 5'(magnitude)};
        end
        while (magnitude < 31 && value + (magnitude + 0.5) <= 0.0)
            magnitude++;
        return {1'b0, 5'(magnitude)};
    endfunction

    // Reset checks
    task automatic assert_reset(input real phase);
        #(phase);
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #0.2;
        check(outputs === 32'd0, $sformatf("outputs %h while reset is asserted", outputs));
    endtask

    // Release half a nanosecond after a falling edge, well away from the rising one
    task automatic release_reset();
        @(negedge clk);
        #0.5;
        rst_n = 1'b1;
    endtask

    // Requests that must be ignored during the search
    task automatic scramble_requests();
        a_row = 4'($urandom);
        a_col = 2'($urandom);
        we    = 1'b1;
        din   = 1'($urandom);
    endtask

    // One calibration from reset release; returns the number of edges to ready
    task automatic calibrate(input real value, output int edges);
        offset = value;
        assert_reset(0.7);
        release_reset();
        edges = 0;
        while (!ready && edges < 64) begin
            scramble_requests();
            @(posedge clk);
            #0.3;
            edges++;
            check(row === 16'd0, "row must stay 0 before ready");
            check(wr_en === 1'b0, "wr_en must stay low before ready");
            check(q === 1'b0, "q must stay 0 before the first read");
            if (!ready) begin
                check(cal === 1'b1, "cal must be high during the search");
                check(cs === 4'b0001, "column 0 must be selected during the search");
                check(trim_half === (edges >= 2), $sformatf("trim_half %b at edge %0d of the search", trim_half, edges));
            end
        end
        check(edges == 7, $sformatf("ready after %0d edges, expected 7", edges));
        check(cal === 1'b0, "cal must fall with ready");
        check(trim_half === 1'b0, "trim_half must fall with ready");
        check(trim === expected_code(value),
              $sformatf("offset %0.2f: code %b, expected %b", value, trim, expected_code(value)));
    endtask

    // One request, checked after the edge that registers it
    bit   expected_memory [16][4];
    logic expected_q = 1'b0;
    logic pending_read = 1'b0;
    logic pending_value = 1'b0;

    task automatic request(input logic [3:0] row_address, input logic [1:0] column_address,
                           input logic write, input logic data);
        logic [5:0] frozen_trim = trim;
        @(negedge clk);
        a_row = row_address;
        a_col = column_address;
        we    = write;
        din   = data;
        @(posedge clk);
        if (pending_read)
            expected_q = pending_value;
        #0.3;
        check(row === (16'd1 << row_address), $sformatf("row %h for address %0d", row, row_address));
        check(cs === (4'd1 << column_address), $sformatf("cs %b for column %0d", cs, column_address));
        check(wr_en === write, "wr_en must follow we");
        check(wr_data === data, "wr_data must follow din");
        check(q === expected_q, $sformatf("q %b, expected %b", q, expected_q));
        check(trim === frozen_trim, "trim must stay frozen after ready");
        check(cal === 1'b0 && ready === 1'b1, "cal low and ready high in normal mode");
        check(trim_half === 1'b0, "trim_half must stay low in normal mode");
        pending_read = !write;
        pending_value = expected_memory[row_address][column_address];
        if (write)
            expected_memory[row_address][column_address] = data;
    endtask

    int edges;
    int calibrations = 0;

    initial begin
        rst_n = 1'b1;
        #0.1;

        // Power-up reset: held over several edges, nothing may move
        assert_reset(0.1);
        repeat (3) begin
            scramble_requests();
            @(posedge clk);
            #0.3;
            check(outputs === 32'd0, "outputs must stay 0 while reset is held over an edge");
        end

        // Search over offsets in quarter steps, ties included, beyond the range on both sides
        for (int k = -136; k <= 136; k++) begin
            calibrate(k / 4.0, edges);
            calibrations++;
        end

        // Normal mode: the first ready cycle reads nothing, so q keeps its reset value
        calibrate(-5.25, edges);
        pending_read = 1'b0;
        expected_q = 1'b0;

        // Checkerboard write then read of every cell
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 4; c++)
                request(4'(r), 2'(c), 1'b1, 1'((r + c) % 2));
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 4; c++)
                request(4'(r), 2'(c), 1'b0, 1'b0);
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 4; c++)
                request(4'(r), 2'(c), 1'b1, 1'((r + c + 1) % 2));
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 4; c++)
                request(4'(r), 2'(c), 1'b0, 1'b0);

        // Random traffic
        repeat (400)
            request(4'($urandom), 2'($urandom), 1'($urandom % 3 == 0), 1'($urandom));

        // Reset in the middle of a read, away from any edge, then a fresh search
        assert_reset(1.3);
        calibrate(17.6, edges);

        $display("calibrations = %0d", calibrations + 2);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $display("rtl: %0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknown_mask != 0)
            $fatal(1, "tuplatch_ctrl testbench failed");
        $finish;
    end

endmodule
