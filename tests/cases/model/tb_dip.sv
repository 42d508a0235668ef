// Two reads of a 1 in a row through the amplifier model: DOUT must dip as SE pulls it low and come back
`timescale 1ns/1ps

module tb_dip;

    real        v_in_mv = 80.0;
    logic       se = 1'b0;
    logic [5:0] trim = 6'b000000;
    logic       trim_half = 1'b0;
    logic       dout;

    tuplatch_sa_model sa (.v_in_mv(v_in_mv), .se(se), .trim(trim), .trim_half(trim_half), .dout(dout));

    always @(dout)
        $display("dout %b at %0.4f", dout, $realtime);

    initial begin
        wait (sa.loaded);
        #1 se = 1'b1;
        #2 se = 1'b0;
        #2 se = 1'b1;
        #2 se = 1'b0;
        #1 $finish;
    end

endmodule
