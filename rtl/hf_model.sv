// hayfuse analog real-number model

`timescale 1ns/1ps

module hf_model #(
    parameter  int ROWS       = 16,
    localparam bit REPAIR     = (ROWS == 64),
    localparam int SEGMENTS   = REPAIR ? 4 : 1,
    localparam int LOCAL_ROWS = REPAIR ? 17 : 16,
    localparam int SELECTS    = 8 * SEGMENTS
) (
    input  logic        clk,      // the bench clock; hf_dly's taps T1 and T2 follow its edges
    input  logic [LOCAL_ROWS-1:0] row,
    input  logic        rep,
    input  logic [SEGMENTS-1:0] rden,
    input  logic        wwl,
    input  logic        pre_off,
    input  logic        extend,
    input  logic        ready,    // gates only hf_dly's idle cycles in hf_top, so unused here
    input  logic [SELECTS-1:0] psel,
    input  logic [5:0]  cb,
    output logic [7:0]  q,
    output logic        q_rep
);

    localparam int CELL_ROWS = REPAIR ? 68 : 16;
    localparam int DATA = 8;
    localparam int REPLICA = 8;
    localparam int COLUMNS = 9;
    localparam int BITS = 6;

    // Cells, set by a bench
    real r_fuse [0:CELL_ROWS-1][0:DATA-1];
    real r_ref;
    real r_blown = 20e3;
    int  order_errors = 0;

    // Block parameters from the table, one set a column (the replica is column 8)
    real vdd;
    real v_trip    [0:COLUMNS-1];
    real i_bit     [0:COLUMNS-1][0:BITS-1];
    real g_bit     [0:COLUMNS-1][0:BITS-1];
    real r_series  [0:COLUMNS-1];
    real i_leak    [0:COLUMNS-1];
    real c_bitline [0:COLUMNS-1];
    real t1_ns;                   // rising edge to T1
    real t2_ns;                   // rising edge to T2 and PRE's release of the bitlines
    bit  table_loaded = 1'b0;

    // Read-phase state
    logic [5:0] code_on = 6'd0;
    logic       rden_held = 1'b0;
    bit         evaluating = 1'b0;
    bit         carried = 1'b0;
    int         cycle = 0;
    real        cross_ns [0:COLUMNS-1];
    realtime    extend_moved_ns = -1000.0;
    event       cycle_start;
    event       bitlines_released;
    event       latches_closed;

    initial begin
        q = 8'd0;
        q_rep = 1'b0;
        for (int r = 0; r < CELL_ROWS; r++)
            for (int c = 0; c < DATA; c++)
                r_fuse[r][c] = 200.0;
    end

    // Array row of a local row in a segment
    // Segment s holds rows 16s to 16s + 15 at local rows 0 to 15 and row 64 + s at local row 16.
    function automatic int cell_row(input int segment, input int local_row);
        if (local_row == 16)
            return 64 + segment;
        return 16 * segment + local_row;
    endfunction

    wire rden_any = |rden;

    // Table parameters, in the order that parameter_index gives
    localparam int PARAMETERS = 21;

    function automatic string parameter_name(input int index);
        for (int k = 0; k < 6; k++) begin
            if (index == 2 + k)
                return $sformatf("i_bit%0d", k);
            if (index == 8 + k)
                return $sformatf("g_bit%0d", k);
        end
        case (index)
            0:       return "vdd";
            1:       return "v_trip";
            14:      return "r_series";
            15:      return "i_leak";
            16:      return "c_bitline";
            17:      return "tau_settle";
            18:      return "r_ref";
            19:      return "t1";
            default: return "t2";
        endcase
    endfunction

    function automatic int parameter_index(input string key);
        for (int k = 0; k < PARAMETERS; k++)
            if (key == parameter_name(k))
                return k;
        return -1;
    endfunction

    // Read the parameter file that the model testbench writes
    task load_table(input string path);
        int    file;
        int    count;
        int    index;
        int    line_number;
        string line;
        string key;
        string extra;
        real   value;
        real   found [0:PARAMETERS-1];
        bit    seen [0:PARAMETERS-1];

        for (int k = 0; k < PARAMETERS; k++)
            seen[k] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "hf_model: cannot open table %s", path);

        // Take one name and one number a line, after comments and the corner's name
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            key = "";
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.len() == 0 || key.substr(0, 0) == "#" || key == "corner")
                continue;
            index = parameter_index(key);
            if (index < 0)
                $fatal(1, "hf_model: %s line %0d: unknown parameter %s", path, line_number, key);
            if (seen[index])
                $fatal(1, "hf_model: %s line %0d: %s given twice", path, line_number, key);
            count = $sscanf(line, "%s %f %s", key, value, extra);
            if (count != 2)
                $fatal(1, "hf_model: %s line %0d is not a name and one number", path, line_number);
            found[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);
        for (int k = 0; k < PARAMETERS; k++)
            if (!seen[k])
                $fatal(1, "hf_model: %s has no %s", path, parameter_name(k));

        // Give every column the same blocks; a bench may then draw mismatch into them
        vdd = found[0];
        r_ref = found[18];
        t1_ns = found[19] * 1e9;
        t2_ns = found[20] * 1e9;
        for (int c = 0; c < COLUMNS; c++) begin
            v_trip[c] = found[1];
            r_series[c] = found[14];
            i_leak[c] = found[15];
            c_bitline[c] = found[16];
            for (int k = 0; k < BITS; k++) begin
                i_bit[c][k] = found[2 + k];
                g_bit[c][k] = found[8 + k];
            end
        end

        // Refuse values that no block simulation gives
        if (vdd <= 0.0 || v_trip[0] <= 0.0 || v_trip[0] >= vdd)
            $fatal(1, "hf_model: %s: trip %g V outside the supply %g V", path, v_trip[0], vdd);
        if (r_ref <= 0.0 || r_series[0] < 0.0 || c_bitline[0] <= 0.0)
            $fatal(1, "hf_model: %s: r_ref, r_series or c_bitline out of range", path);
        if (t1_ns <= 0.0 || t2_ns <= t1_ns)
            $fatal(1, "hf_model: %s: taps T1 %g ns and T2 %g ns out of order", path, t1_ns, t2_ns);
        for (int k = 0; k < BITS; k++)
            if (i_bit[0][k] <= 0.0 || g_bit[0][k] < 0.0)
                $fatal(1, "hf_model: %s: bit %0d current or conductance out of range", path, k);
        table_loaded = 1'b1;
    endtask

    // Pull-up current into S at voltage v: each unit is a current at the trip plus its output conductance
    function automatic real pullup_current(input int column, input logic [5:0] code, input real v);
        real current = 0.0;
        for (int k = 0; k < BITS; k++)
            if (code[k])
                current += i_bit[column][k] + g_bit[column][k] * (v_trip[column] - v);
        return current;
    endfunction

    function automatic real pullup_conductance(input int column, input logic [5:0] code);
        real conductance = 0.0;
        for (int k = 0; k < BITS; k++)
            if (code[k])
                conductance += g_bit[column][k];
        return conductance;
    endfunction

    // DC threshold: the BL-to-FN resistance at which S settles exactly at the sense trip
    function automatic real threshold(input int column, input logic [5:0] code);
        real current = pullup_current(column, code, v_trip[column]) - i_leak[column];
        if (current <= 0.0)
            return 0.0;
        return v_trip[column] / current - r_series[column];
    endfunction

    // Conductance of the cells that the read word lines connect to a bitline
    function automatic real cell_conductance(input int column);
        real conductance = 0.0;
        if (column == REPLICA)
            return rep ? 1.0 / (r_ref + r_series[column]) : 0.0;
        for (int s = 0; s < SEGMENTS; s++)
            if (rden[s])
                for (int k = 0; k < LOCAL_ROWS; k++)
                    if (row[k])
                        conductance += 1.0 / (r_fuse[cell_row(s, k)][column] + r_series[column]);
        return conductance;
    endfunction

    // Time from the release of a grounded bitline until S reaches the trip, or -1 if it never does.
    // C dV/dt = I(V) - G_cell V - I_leak, a single pole with V(0) = 0.
    function automatic real crossing_ns(input int column, input logic [5:0] code);
        real drive = pullup_current(column, code, 0.0) - i_leak[column];
        real conductance = pullup_conductance(column, code) + cell_conductance(column);
        real final_v;
        real tau;
        if (drive <= 0.0)
            return -1.0;
        if (conductance <= 0.0)
            return c_bitline[column] * v_trip[column] / drive * 1e9;
        final_v = drive / conductance;
        if (final_v <= v_trip[column])
            return -1.0;
        tau = c_bitline[column] / conductance;
        return tau * $ln(final_v / (final_v - v_trip[column])) * 1e9;
    endfunction

    // Start a cycle at each rising edge, where every latch holds and PRE grounds the bitlines.
    // With extend high over the edge, hf_top keeps eval high, so the bitlines stay released,
    // the latches stay open and the read goes on evaluating through the new cycle.
    always @(posedge clk) begin
        disable phases;
        cycle = cycle + 1;
        carried = extend && rden_any && evaluating;
        if (extend && !carried)
            order_errors++;
        if ($realtime - extend_moved_ns < 10.0)
            order_errors++;
        if (!carried) begin
            evaluating = 1'b0;
            -> latches_closed;
        end
        -> cycle_start;
    end

    // T1 takes the code and RDEN; T2 releases the bitlines and opens the latches
    always @(cycle_start) begin : phases
        #(t1_ns);
        if (clk) begin
            code_on = cb;
            rden_held = rden_any;
        end
        #(t2_ns - t1_ns);
        if (rden_any && !carried) begin
            if (!table_loaded)
                $fatal(1, "hf_model: read before load_table");
            for (int c = 0; c < COLUMNS; c++)
                cross_ns[c] = crossing_ns(c, code_on);
            q = 8'd0;
            q_rep = 1'b0;
            evaluating = 1'b1;
            -> bitlines_released;
        end
    end

    // Each open latch follows its S node until the next rising edge closes it
    for (genvar c = 0; c < COLUMNS; c++) begin : column
        always @(bitlines_released) begin : settle
            if (cross_ns[c] >= 0.0) begin
                #(cross_ns[c]);
                if (c == REPLICA)
                    q_rep = 1'b1;
                else
                    q[c] = 1'b1;
            end
        end
        always @(latches_closed) disable settle;
    end

    // Blow every fuse whose cell sees its program word line, PRE off and its PSEL together
    always @(row, wwl, pre_off, psel) begin
        if (wwl && pre_off)
            for (int s = 0; s < SEGMENTS; s++)
                for (int k = 0; k < LOCAL_ROWS; k++)
                    for (int c = 0; c < DATA; c++)
                        if (row[k] && psel[8 * s + c])
                            r_fuse[cell_row(s, k)][c] = r_blown;
    end

    // Program-order hazards, counted once at each onset after the inputs settle
    wire       rden_line = rden_any | rden_held;
    logic [6:0] hazards;
    logic [6:0] hazards_before = 7'd0;
    logic [6:0] hazard_onsets;
    int         pre_return_cycle = -1000;

    always @(row, wwl, pre_off, psel, rden, rden_line) begin
        #0.001;
        hazards[0] = (|psel) && !pre_off;                   // VPP into the precharge
        hazards[1] = (|psel) && !(wwl && (|row));           // bitline at VPP with no cell to program
        hazards[2] = $countones(psel) > 1;                  // several columns at once
        hazards[3] = wwl && ($countones(row) != 1);         // program word line on no row or several
        hazards[4] = rden_line && (wwl || (|psel));         // read switch on with VPP on the bitline
        hazards[5] = rden_line && pre_off;                  // read with the precharge held off
        hazards[6] = $countones(rden) > 1;                  // several segments on S at once
        // Count a named vector: Icarus miscounts $countones of an expression
        hazard_onsets = hazards & ~hazards_before;
        order_errors += $countones(hazard_onsets);
        hazards_before = hazards;
    end

    // A pulse moved to another cell while it is on
    logic [SELECTS-1:0] psel_before = '0;
    always @(row) if (wwl && (|psel)) order_errors++;
    always @(psel) begin
        if ((|psel) && (|psel_before) && psel != psel_before)
            order_errors++;
        psel_before = psel;
    end

    // RDEN may rise only after PRE has held the bitline for a whole cycle since a program pulse
    always @(negedge pre_off) pre_return_cycle = cycle;
    always @(posedge rden_any) if (cycle - pre_return_cycle < 1) order_errors++;

    // Extend hazards, counted like the program-order ones. extend must move only while the
    // clock is low and at least 10 ns before a rising edge, and a read carried over an edge
    // must keep its row, code and RDEN, with no program select beside it.
    always @(extend) begin
        if (clk === 1'b1)
            order_errors++;
        extend_moved_ns = $realtime;
    end
    always @(row, rep, cb) if (extend) order_errors++;
    always @(rden) if (extend && rden_any) order_errors++;
    always @(wwl, pre_off, psel) if (extend && (wwl || pre_off || (|psel))) order_errors++;
    always @(negedge rden_any) begin
        if (carried) begin
            order_errors++;
            evaluating = 1'b0;
            -> latches_closed;
        end
    end

endmodule
