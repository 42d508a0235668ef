// tuplatch_ctrl against the read path model: calibration, reset, requests and data
`timescale 1ns/1ps

module tb_logic;

    localparam int  ROWS = 16;
    localparam int  COLUMNS = 4;
    localparam int  CELLS = ROWS * COLUMNS;
    localparam real INPUT_DELAY_NS = 1.0;
    localparam real SIGMA_MV = 8.0;
    localparam int  DRAWS = 40;
    localparam int  READY_LIMIT = 64;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  a_row = 4'd0;
    logic [1:0]  a_col = 2'd0;
    logic        we = 1'b0;
    logic        din = 1'b0;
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

    tuplatch_ctrl ctrl (.*);

    tuplatch_model read_path (
        .clk     (clk),
        .row     (row),
        .cs      (cs),
        .cal     (cal),
        .wr_en   (wr_en),
        .wr_data (wr_data),
        .trim    (trim),
        .trim_half (trim_half),
        .dout    (dout)
    );

    // 200 MHz, CLK high is precharge
    always #2.5 clk = ~clk;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    int seed = 11;

    function automatic int random_below(input int limit);
        return $dist_uniform(seed, 0, limit - 1);
    endfunction

    // Residual offset and expected trim, from the model's own equations
    function automatic real residual_mv(input logic [5:0] code);
        real v_eff;
        v_eff = read_path.sa.v_eff_mv(0.0, read_path.sa.code_of(code));
        return v_eff < 0.0 ? -v_eff : v_eff;
    endfunction

    // The search keeps a magnitude bit while the decision, taken with the half step against the trim, keeps
    // the sign. V_eff moves monotonically with the magnitude on either side, so it ends at the largest
    // magnitude that still keeps the sign there, which is the one nearest the offset.
    function automatic logic [5:0] expected_trim();
        bit positive;
        int magnitude = 0;
        real half;
        positive = read_path.sa.decision_of(read_path.sa.v_eff_mv(0.0, 0));
        half = read_path.sa.v_half_mv({positive, 5'd0});
        for (int m = 1; m <= 31; m++)
            if (read_path.sa.decision_of(read_path.sa.v_eff_mv(0.0, positive ? m : -m) + half) == positive)
                magnitude = m;
        return {positive, 5'(magnitude)};
    endfunction

    // Largest residual that rounding leaves: the half step, or the rest of the step beyond it
    function automatic real rounding_bound_mv(input logic [5:0] code);
        real half;
        half = read_path.sa.v_half_mv(code);
        half = half < 0.0 ? -half : half;
        return half > lsb_mv(code) - half ? half : lsb_mv(code) - half;
    endfunction

    function automatic real lsb_mv(input logic [5:0] code);
        return code[5] ? read_path.sa.lsb_pos_mv : read_path.sa.lsb_neg_mv;
    endfunction

    // Cell contents the bench expects, row-major like the model's
    bit [CELLS-1:0] expected_cell = '0;

    task automatic preset_cell(input int index, input bit value);
        read_path.write_cell(index / COLUMNS, index % COLUMNS, value);
        expected_cell[index] = value;
    endtask

    task automatic compare_cells(input string when);
        int wrong = 0;
        for (int i = 0; i < CELLS; i++)
            if (read_path.memory[i] != expected_cell[i]) begin
                wrong++;
                check(1'b0, $sformatf("%s: cell %0d (row %0d, column %0d) holds %b, expected %b", when, i,
                                      i / COLUMNS, i % COLUMNS, read_path.memory[i], expected_cell[i]));
            end
        if (wrong == 0)
            check(1'b1, "");
    endtask

    // Request pipeline
    //
    // A request is presented INPUT_DELAY_NS after a rising edge, registered at the next one, and the
    // read's decision lands in q one edge later.
    bit         presented_read = 1'b0;
    bit         presented_value;
    int         presented_cell;
    bit         registered_read = 1'b0;
    bit         registered_value;
    int         registered_cell;
    bit         normal_mode = 1'b0;
    bit         expected_q = 1'b0;
    logic [5:0] frozen_trim;

    task automatic present(input int index, input bit write, input bit data);
        a_row = 4'(index / COLUMNS);
        a_col = 2'(index % COLUMNS);
        we    = write;
        din   = data;
        presented_read = !write;
        presented_value = expected_cell[index];
        presented_cell = index;
        if (write)
            expected_cell[index] = data;
    endtask

    task automatic advance();
        @(posedge clk);
        #0.2;
        if (registered_read) begin
            check(q === registered_value,
                  $sformatf("read of cell %0d gave q %b, expected %b", registered_cell, q, registered_value));
            expected_q = registered_value;
        end else
            check(q === expected_q, $sformatf("q %b after a write, expected %b held from the last read", q, expected_q));
        if (normal_mode) begin
            check(trim === frozen_trim, $sformatf("TRIM %b changed after READY, frozen at %b", trim, frozen_trim));
            check(cal === 1'b0 && ready === 1'b1, $sformatf("CAL %b, READY %b after READY", cal, ready));
        end
        registered_read = presented_read;
        registered_value = presented_value;
        registered_cell = presented_cell;
        #(INPUT_DELAY_NS - 0.2);
    endtask

    task automatic request(input int index, input bit write, input bit data);
        advance();
        present(index, write, data);
    endtask

    // Two more edges, so that the last read lands in q
    task automatic drain();
        request(0, 1'b0, 1'b0);
        request(0, 1'b0, 1'b0);
    endtask

    // Reset and search
    task automatic assert_reset();
        rst_n = 1'b0;
        normal_mode = 1'b0;
        presented_read = 1'b0;
        registered_read = 1'b0;
        expected_q = 1'b0;
        #0.1;
        check({row, cs, cal, trim, trim_half, ready, q, wr_en, wr_data} === 32'd0,
              $sformatf("outputs not at reset values just after reset: row %h cs %b cal %b trim %b trim_half %b ready %b q %b wr_en %b wr_data %b",
                        row, cs, cal, trim, trim_half, ready, q, wr_en, wr_data));
    endtask

    // A write of the inverse of a cell's content, made while the search runs, which must not land
    task automatic present_scrambled();
        int index;
        index = random_below(CELLS);
        a_row = 4'(index / COLUMNS);
        a_col = 2'(index % COLUMNS);
        we    = 1'b1;
        din   = !expected_cell[index];
    endtask

    // Follows the search from a reset release up to READY, with the first read after READY, then checks
    // the frozen code. Ends INPUT_DELAY_NS after an edge, in normal mode.
    task automatic search(input string what, input int first_cell);
        int         edges = 0;
        int         half_edges = 0;
        logic [5:0] expected;
        real        offset_mv;

        offset_mv = read_path.sa.v_os_mv;
        expected = expected_trim();
        while (edges < READY_LIMIT) begin
            @(posedge clk);
            edges++;
            #0.2;
            check(q === 1'b0, $sformatf("%s: q %b before READY", what, q));
            check(row === 16'd0 && wr_en === 1'b0, $sformatf("%s: row %h, wr_en %b before READY", what, row, wr_en));
            if (ready === 1'b1)
                break;
            check(cal === 1'b1, $sformatf("%s: CAL %b during the search", what, cal));
            if (trim_half === 1'b1)
                half_edges++;
            #(INPUT_DELAY_NS - 0.2);
            present_scrambled();
        end
        check(ready === 1'b1, $sformatf("%s: no READY within %0d cycles", what, READY_LIMIT));
        check(cal === 1'b0, $sformatf("%s: CAL %b with READY", what, cal));
        check(trim_half === 1'b0 && half_edges == 5,
              $sformatf("%s: half step %b with READY, on for %0d edges of the search", what, trim_half, half_edges));
        check(trim === expected,
              $sformatf("%s: offset %0.4f mV gave TRIM %b, expected %b", what, offset_mv, trim, expected));
        if (offset_mv <= 31.0 * read_path.sa.lsb_neg_mv && offset_mv >= -31.0 * read_path.sa.lsb_pos_mv)
            check(residual_mv(trim) <= rounding_bound_mv(trim) + 1e-9,
                  $sformatf("%s: offset %0.4f mV, TRIM %b leaves %0.4f mV, over the rounding bound (%0.3f mV)",
                            what, offset_mv, trim, residual_mv(trim), rounding_bound_mv(trim)));
        else
            check(trim === (offset_mv > 0.0 ? 6'b011111 : 6'b111111),
                  $sformatf("%s: offset %0.4f mV beyond the range gave TRIM %b", what, offset_mv, trim));

        frozen_trim = trim;
        normal_mode = 1'b1;
        #(INPUT_DELAY_NS - 0.2);
        present(first_cell, 1'b0, 1'b0);
        for (int i = 0; i < 6; i++)
            request(random_below(CELLS), 1'b0, 1'b0);
        drain();
        compare_cells({what, ": cells after requests made during the search"});
    endtask

    // Reset released half a nanosecond into the access, away from either edge
    task automatic calibrate(input real offset_mv, input string what);
        int first_cell;
        read_path.sa.v_os_mv = offset_mv;
        first_cell = random_below(CELLS);
        preset_cell(first_cell, !expected_cell[first_cell]);
        @(negedge clk);
        #0.3;
        assert_reset();
        @(negedge clk);
        #0.5;
        rst_n = 1'b1;
        search(what, first_cell);
    endtask

    // A reset pulse at a point of a running search, then the search that follows it
    task automatic interrupt(input real offset_mv, input int edges, input real phase_ns);
        int first_cell;
        read_path.sa.v_os_mv = offset_mv;
        @(negedge clk);
        #0.3;
        assert_reset();
        @(negedge clk);
        #0.5;
        rst_n = 1'b1;
        repeat (edges)
            @(posedge clk);
        #(phase_ns);
        assert_reset();
        #0.8;
        rst_n = 1'b1;
        first_cell = random_below(CELLS);
        preset_cell(first_cell, !expected_cell[first_cell]);
        search($sformatf("reset %0d edges and %0.1f ns into the search", edges, phase_ns), first_cell);
    endtask

    // Safety net in simulated time; every loop is bounded by count as well
    initial begin
        #2ms;
        $fatal(1, "tb_logic: simulation time limit reached");
    end

    real phases [4] = '{0.3, 1.4, 2.8, 4.4};
    real lsb_pos;
    real lsb_neg;

    initial begin
        wait (read_path.sa.loaded);
        lsb_pos = read_path.sa.lsb_pos_mv;
        lsb_neg = read_path.sa.lsb_neg_mv;
        #1;

        // Offsets drawn with a fixed seed
        for (int i = 0; i < DRAWS; i++)
            calibrate($dist_normal(seed, 0, int'(SIGMA_MV * 1000.0)) / 1000.0, $sformatf("draw %0d", i));

        // Ends of the trim range on both sides, and beyond them
        calibrate(31.0 * lsb_neg, "offset at the negative end");
        calibrate(31.0 * lsb_neg - 0.01, "offset just inside the negative end");
        calibrate(31.0 * lsb_neg + 0.01, "offset just beyond the negative end");
        calibrate(60.0, "offset far beyond the negative end");
        calibrate(-31.0 * lsb_pos, "offset at the positive end");
        calibrate(-31.0 * lsb_pos + 0.01, "offset just inside the positive end");
        calibrate(-31.0 * lsb_pos - 0.01, "offset just beyond the positive end");
        calibrate(-60.0, "offset far beyond the positive end");
        calibrate(0.0, "no offset");

        // Checkerboard and its inverse
        calibrate(-4.3, "before the checkerboard");
        for (int pass = 0; pass < 2; pass++) begin
            for (int i = 0; i < CELLS; i++)
                request(i, 1'b1, 1'((i / COLUMNS + i % COLUMNS + pass) % 2));
            for (int i = 0; i < CELLS; i++)
                request(i, 1'b0, 1'b0);
            drain();
            compare_cells($sformatf("checkerboard pass %0d", pass));
        end

        // March C-
        calibrate(6.1, "before the march");
        for (int i = 0; i < CELLS; i++)
            request(i, 1'b1, 1'b0);
        for (int i = 0; i < CELLS; i++) begin
            request(i, 1'b0, 1'b0);
            request(i, 1'b1, 1'b1);
        end
        for (int i = 0; i < CELLS; i++) begin
            request(i, 1'b0, 1'b0);
            request(i, 1'b1, 1'b0);
        end
        for (int i = CELLS - 1; i >= 0; i--) begin
            request(i, 1'b0, 1'b0);
            request(i, 1'b1, 1'b1);
        end
        for (int i = CELLS - 1; i >= 0; i--) begin
            request(i, 1'b0, 1'b0);
            request(i, 1'b1, 1'b0);
        end
        for (int i = 0; i < CELLS; i++)
            request(i, 1'b0, 1'b0);
        drain();
        compare_cells("march");

        // Reset pulses through a search, one of them across a rising edge
        for (int edges = 0; edges <= 7; edges++)
            foreach (phases[k])
                interrupt($dist_normal(seed, 0, int'(SIGMA_MV * 1000.0)) / 1000.0, edges, phases[k]);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (checks == 0)
            $fatal(1, "tb_logic: no checks ran");
        $finish;
    end


endmodule
