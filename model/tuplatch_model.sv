// Real-number model of the tuplatch read path
`timescale 1ns/1ps

module tuplatch_sa_model #(
    parameter PARAMS = ""
) (
    input  real        v_in_mv,
    input  logic       se,
    input  logic [5:0] trim,
    input  logic       trim_half,
    output logic       dout
);

    // Corner parameters, in the units their names give
    real vdd_v;
    real t_wl_ns;
    real t_se_ns;
    real i_cell_ua;
    real c_bl_ff;
    real v_os_mv;
    real lsb_pos_mv;
    real lsb_neg_mv;
    real t0_one_ns;
    real tau_one_ns;
    real t0_code_one_ns;
    real t0_zero_ns;
    real tau_zero_ns;
    real t0_code_zero_ns;
    real v_swing_mv;
    real v_floor_mv;

    localparam int KEYS = 16;
    bit loaded = 1'b0;

    function automatic string key_name(input int index);
        case (index)
            0:  return "vdd_v";
            1:  return "t_wl_ns";
            2:  return "t_se_ns";
            3:  return "i_cell_ua";
            4:  return "c_bl_ff";
            5:  return "v_os_mv";
            6:  return "lsb_pos_mv";
            7:  return "lsb_neg_mv";
            8:  return "t0_one_ns";
            9:  return "tau_one_ns";
            10: return "t0_code_one_ns";
            11: return "t0_zero_ns";
            12: return "tau_zero_ns";
            13: return "t0_code_zero_ns";
            14: return "v_swing_mv";
            15: return "v_floor_mv";
            default: return "";
        endcase
    endfunction

    task automatic store(input int index, input real value);
        case (index)
            0:  vdd_v = value;
            1:  t_wl_ns = value;
            2:  t_se_ns = value;
            3:  i_cell_ua = value;
            4:  c_bl_ff = value;
            5:  v_os_mv = value;
            6:  lsb_pos_mv = value;
            7:  lsb_neg_mv = value;
            8:  t0_one_ns = value;
            9:  tau_one_ns = value;
            10: t0_code_one_ns = value;
            11: t0_zero_ns = value;
            12: tau_zero_ns = value;
            13: t0_code_zero_ns = value;
            14: v_swing_mv = value;
            15: v_floor_mv = value;
        endcase
    endtask

    // Parameter file
    function automatic string without_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line.substr(i, i) == "#")
                return line.substr(0, i - 1);
        return line;
    endfunction

    task automatic load(input string path);
        int            file;
        int            number = 0;
        int            index;
        string         line;
        string         key;
        string         text;
        string         extra;
        real           value;
        bit [KEYS-1:0] seen = '0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the parameter file", path);
        while ($fgets(line, file)) begin
            number++;
            key = "";
            text = "";
            extra = "";
            case ($sscanf(without_comment(line), "%s %s %s", key, text, extra))
                -1, 0: continue;
                2: ;
                default: $fatal(1, "%s:%0d: expected one key and one value", path, number);
            endcase
            if ($sscanf(text, "%f%s", value, extra) != 1)
                $fatal(1, "%s:%0d: %s: value '%s' is not a number", path, number, key, text);
            index = -1;
            for (int i = 0; i < KEYS; i++)
                if (key == key_name(i))
                    index = i;
            if (index < 0)
                $fatal(1, "%s:%0d: unknown key '%s'", path, number, key);
            if (seen[index])
                $fatal(1, "%s:%0d: key '%s' given twice", path, number, key);
            seen[index] = 1'b1;
            store(index, value);
        end
        $fclose(file);
        for (int i = 0; i < KEYS; i++)
            if (!seen[i])
                $fatal(1, "%s: key '%s' missing", path, key_name(i));

        // These divide or sit in the logarithm, so zero or negative would give nonsense rather than an error
        if (c_bl_ff <= 0.0 || v_swing_mv <= 0.0 || v_floor_mv <= 0.0 || lsb_pos_mv <= 0.0 || lsb_neg_mv <= 0.0)
            $fatal(1, "%s: c_bl_ff, v_swing_mv, v_floor_mv, lsb_pos_mv and lsb_neg_mv must be positive", path);
    endtask

    // The plusarg wins over the parameter
    initial begin
        string path;
        path = PARAMS;
        void'($value$plusargs("params=%s", path));
        if (path == "")
            $fatal(1, "tuplatch_sa_model: no parameter file (PARAMS or +params=FILE)");
        load(path);
        loaded = 1'b1;
    end

    // Equations
    function automatic int code_of(input logic [5:0] value);
        return value[5] ? int'(value[4:0]) : -int'(value[4:0]);
    endfunction

    function automatic real v_trim_mv(input int code);
        if (code > 0)
            return -code * lsb_pos_mv;
        if (code < 0)
            return -code * lsb_neg_mv;
        return 0.0;
    endfunction

    function automatic real v_eff_mv(input real v_in, input int code);
        return v_in - v_os_mv + v_trim_mv(code);
    endfunction

    // The half-size unit sits on the side opposite the one TRIM5 selects, so it shifts the trip point by
    // half a step of that side back towards the offset. It is drawn at half a unit's gate length, and its
    // step is taken as half of the unit's.
    function automatic real v_half_mv(input logic [5:0] value);
        return value[5] ? 0.5 * lsb_neg_mv : -0.5 * lsb_pos_mv;
    endfunction

    function automatic bit decision_of(input real v_eff);
        return v_eff > 0.0;
    endfunction

    function automatic real delay_ns(input bit decision, input real v_eff, input int code);
        real t0;
        real t0_code;
        real tau;
        real magnitude;
        t0 = decision ? t0_one_ns : t0_zero_ns;
        t0_code = decision ? t0_code_one_ns : t0_code_zero_ns;
        tau = decision ? tau_one_ns : tau_zero_ns;
        magnitude = v_eff < 0.0 ? -v_eff : v_eff;
        return t0 + t0_code * (code < 0 ? -code : code)
               + tau * $ln(v_swing_mv / (magnitude > v_floor_mv ? magnitude : v_floor_mv));
    endfunction

    // SE pulls DOUT low whatever the input, so a 0's delay has no input term worth keeping here
    function automatic real pull_low_ns(input int code);
        return t0_zero_ns + t0_code_zero_ns * (code < 0 ? -code : code);
    endfunction

    // Output stage
    //
    // A pending change is dropped once a later SE edge has taken over, so a decision that outlasts its
    // cycle cannot land in the next one.
    int  decisions = 0;
    real v_eff;
    bit  decision;

    initial dout = 1'b0;

    task automatic drive_after(input real delay, input logic value, input int token);
        #(delay);
        if (token == decisions)
            dout = value;
    endtask

    always @(posedge se) begin
        if (!loaded)
            $fatal(1, "tuplatch_sa_model: SE rose before the parameters were loaded");
        decisions++;

        // Unknown trim or a NaN input give an unknown decision
        if ($isunknown(trim) || $isunknown(trim_half) || se !== 1'b1 || v_in_mv != v_in_mv) begin
            dout = 1'bx;
        end else begin
            v_eff = v_eff_mv(v_in_mv, code_of(trim)) + (trim_half ? v_half_mv(trim) : 0.0);
            decision = decision_of(v_eff);
            if (!decision)
                fork
                    drive_after(delay_ns(1'b0, v_eff, code_of(trim)), 1'b0, decisions);
                join_none
            else if (dout === 1'b1) begin
                // DOUT dips to 0 as SE pulls it low and comes back with the new 1, unless that 1 is due first
                if (pull_low_ns(code_of(trim)) < delay_ns(1'b1, v_eff, code_of(trim)))
                    fork
                        drive_after(pull_low_ns(code_of(trim)), 1'b0, decisions);
                        drive_after(delay_ns(1'b1, v_eff, code_of(trim)), 1'b1, decisions);
                    join_none
            end else
                fork
                    drive_after(delay_ns(1'b1, v_eff, code_of(trim)), 1'b1, decisions);
                join_none
        end
    end

endmodule

module tuplatch_model #(
    parameter PARAMS = ""
) (
    input  logic        clk,
    input  logic [15:0] row,
    input  logic [3:0]  cs,
    input  logic        cal,
    input  logic        wr_en,
    input  logic        wr_data,
    input  logic [5:0]  trim,
    input  logic        trim_half,
    output logic        dout
);

    localparam int ROWS = 16;
    localparam int COLUMNS = 4;

    real  v_in_mv = 0.0;
    logic se = 1'b0;
    logic wl = 1'b0;
    bit   memory [ROWS * COLUMNS];

    tuplatch_sa_model #(.PARAMS(PARAMS)) sa (
        .v_in_mv (v_in_mv),
        .se      (se),
        .trim      (trim),
        .trim_half (trim_half),
        .dout      (dout)
    );

    // Cell access for testbenches, row-major
    function automatic bit read_cell(input int row_index, input int column);
        return memory[row_index * COLUMNS + column];
    endfunction

    task automatic write_cell(input int row_index, input int column, input bit value);
        memory[row_index * COLUMNS + column] = value;
    endtask

    // Index of a one-hot select: -1 with none on, -2 with several or unknown bits
    function automatic int one_hot(input logic [15:0] value);
        if ($isunknown(value))
            return -2;
        if (value == 16'd0)
            return -1;
        for (int i = 0; i < 16; i++)
            if (value == (16'd1 << i))
                return i;
        return -2;
    endfunction

    // Bitline split at SE of a read (uA/fF is V/ns)
    function automatic real split_mv();
        real ramp;
        ramp = 1000.0 * sa.i_cell_ua / sa.c_bl_ff * (sa.t_se_ns - sa.t_wl_ns);
        return ramp < sa.v_swing_mv ? ramp : sa.v_swing_mv;
    endfunction

    // Access
    int  accesses = 0;
    int  row_index;
    int  column;
    bit  write;
    real unknown_mv;

    // Unknown or clashing selects give a NaN input, which the amplifier model decides as X
    initial unknown_mv = 0.0 / 0.0;

    task automatic open_word_line(input int token, input bit store, input int index, input bit value);
        #(sa.t_wl_ns);
        if (token != accesses)
            return;
        wl = 1'b1;
        if (store)
            memory[index] = value;
    endtask

    task automatic raise_se(input int token);
        #(sa.t_se_ns);
        if (token == accesses)
            se = 1'b1;
    endtask

    always @(negedge clk) begin
        accesses++;
        row_index = one_hot(row);
        column = one_hot({12'd0, cs});
        write = 1'b0;

        if ($isunknown(cal) || $isunknown(clk))
            v_in_mv = unknown_mv;
        else if (cal || row_index == -1)
            v_in_mv = 0.0;
        else if (row_index == -2 || column == -2 || $isunknown(wr_en) || (wr_en && $isunknown(wr_data)))
            v_in_mv = unknown_mv;
        else if (column == -1)
            v_in_mv = 0.0;
        else if (wr_en) begin
            write = 1'b1;
            v_in_mv = wr_data ? 1000.0 * sa.vdd_v : -1000.0 * sa.vdd_v;
        end else
            v_in_mv = memory[row_index * COLUMNS + column] ? split_mv() : -split_mv();

        if (!$isunknown(cal) && !cal && row_index >= 0)
            fork
                open_word_line(accesses, write, row_index * COLUMNS + column, wr_data);
            join_none
        fork
            raise_se(accesses);
        join_none
    end

    always @(posedge clk) begin
        accesses++;
        se = 1'b0;
        wl = 1'b0;
    end

endmodule
