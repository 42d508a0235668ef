// Sense delay of the amplifier model, one line a case
`timescale 1ns/1ps

module tb_sense_delay;

    localparam real PERIOD_NS = 5.0;

    real        v_in_mv = 0.0;
    logic       se = 1'b0;
    logic [5:0] trim = 6'd0;
    logic       trim_half = 1'b0;
    logic       dout;

    tuplatch_sa_model sa (.v_in_mv, .se, .trim, .trim_half, .dout);

    function automatic logic [5:0] trim_of(input int code);
        return code > 0 ? {1'b1, 5'(code)} : {1'b0, 5'(-code)};
    endfunction

    // One cycle from the CLK fall: SE from its own chain, down again as CLK rises at half the period
    task automatic cycle(input real v_in, input bit expected, output real delay);
        real start;
        real rise;
        start = $realtime;
        v_in_mv = v_in;
        #(sa.t_se_ns);
        se = 1'b1;
        rise = $realtime;
        fork
            begin
                #(PERIOD_NS / 2.0 - sa.t_se_ns);
                se = 1'b0;
            end
            begin
                fork
                    wait (dout === expected);
                    #(PERIOD_NS - sa.t_se_ns);
                join_any
                disable fork;
                delay = $realtime - rise;
            end
        join
        if (dout !== expected)
            $fatal(1, "v_in_mv %0g, TRIM %b: DOUT did not reach %b within the cycle", v_in, trim, expected);
        #(start + PERIOD_NS - $realtime);
    endtask

    string path;
    string line;
    string code_text;
    string v_in_text;
    string extra;
    int    file;
    int    number = 0;
    int    cases = 0;
    int    code;
    real   v_in;
    real   v_eff;
    real   delay;
    bit    decision;

    initial begin
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "tb_sense_delay: no +cases=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the cases file", path);
        wait (sa.loaded);

        while ($fgets(line, file)) begin
            number++;
            code_text = "";
            v_in_text = "";
            extra = "";
            case ($sscanf(sa.without_comment(line), "%s %s %s", code_text, v_in_text, extra))
                -1, 0: continue;
                2: ;
                default: $fatal(1, "%s:%0d: expected 'code v_in_mv'", path, number);
            endcase
            if ($sscanf(code_text, "%d%s", code, extra) != 1 || code < -31 || code > 31)
                $fatal(1, "%s:%0d: code '%s' is not an integer from -31 to 31", path, number, code_text);
            if ($sscanf(v_in_text, "%f%s", v_in, extra) != 1)
                $fatal(1, "%s:%0d: v_in_mv '%s' is not a number", path, number, v_in_text);

            trim = trim_of(code);
            v_eff = sa.v_eff_mv(v_in, code);
            decision = sa.decision_of(v_eff);

            // A full swing the other way first, so that DOUT has to move
            cycle(v_in - v_eff + (decision ? -sa.v_swing_mv : sa.v_swing_mv), !decision, delay);
            cycle(v_in, decision, delay);
            $display("case code=%0d v_in_mv=%0.6f decision=%0d delay_ns=%0.4f", code, v_in, decision, delay);
            cases++;
        end
        $fclose(file);
        if (cases == 0)
            $fatal(1, "%s: no cases", path);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
