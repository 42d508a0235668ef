// tuplatch_ctrl outputs through reset: unknown inputs, random inputs, release and normal running
`timescale 1ns/1ps

module tb_reset;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [3:0]  a_row = 4'bx;
    logic [1:0]  a_col = 2'bx;
    logic        we = 1'bx;
    logic        din = 1'bx;
    logic        dout = 1'bx;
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

    localparam int OUTPUT_BITS = 32;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_mask = '0;
    bit                     watching = 1'b0;
    int                     checks = 0;
    int                     seed = 5;

    assign outputs = {trim_half, wr_data, wr_en, q, ready, trim, cal, cs, row};

    // Every output bit, one time step after any input moves and every 50 ps in between
    task automatic sample();
        checks++;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown_mask[i])
                    $display("unknown output bit %0d (%b) at %0.3f ns", i, outputs[i], $realtime);
                unknown_mask[i] = 1'b1;
            end
    endtask

    always @(clk or rst_n or a_row or a_col or we or din or dout)
        if (watching) begin
            #0.001;
            sample();
        end

    always begin
        #0.05;
        if (watching)
            sample();
    end

    task automatic random_inputs();
        a_row = 4'($random(seed));
        a_col = 2'($random(seed));
        we    = 1'($random(seed));
        din   = 1'($random(seed));
        dout  = 1'($random(seed));
    endtask

    task automatic unknown_inputs();
        {a_row, a_col, we, din, dout} = 'x;
    endtask

    initial begin
        // rst_n unknown, then asserted; checks start one time step later
        #3;
        rst_n = 1'b0;
        #0.001;
        watching = 1'b1;
        sample();

        // Clock unknown, then running, with unknown inputs
        #5;
        clk = 1'b0;
        #2;
        clk = 1'bx;
        #2;
        clk = 1'b1;
        fork
            forever #2.5 clk = ~clk;
        join_none
        repeat (4) begin
            @(negedge clk);
            #0.7;
            unknown_inputs();
            #1.1;
            dout = 1'bx;
        end

        // Random inputs, changed at odd times, still under reset
        repeat (40) begin
            #0.37;
            random_inputs();
        end

        // Release in the access, then 80 cycles with known random inputs
        @(negedge clk);
        #0.6;
        rst_n = 1'b1;
        repeat (80) begin
            @(posedge clk);
            #1.0;
            random_inputs();
            @(negedge clk);
            #1.2;
            dout = 1'($random(seed));
        end
        @(posedge clk);
        #1.0;
        watching = 1'b0;

        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $display("checks = %0d", checks);
        if (checks == 0)
            $fatal(1, "tb_reset: no checks ran");
        $finish;
    end

endmodule
