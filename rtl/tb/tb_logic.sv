// hf_ctrl logic testbench around hf_model

`timescale 1ns/1ps

module tb_logic #(
    parameter int ROWS = 16
);

    localparam int ADDR_BITS = (ROWS == 64) ? 7 : 4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        rd = 1'b0;
    logic [ADDR_BITS-1:0] addr = '0;
    logic        margin = 1'b0;
    logic        pgm = 1'b0;
    logic [2:0]  pcol = 3'd0;
    logic        recal = 1'b0;
    logic [7:0]  q;
    logic        q_rep;
    `include "hf_ctrl_dut.svh"

    hf_model #(.ROWS(ROWS)) model (
        .clk(clk), .row(row), .rep(rep), .rden(rden), .wwl(wwl), .pre_off(pre_off),
        .extend(extend), .ready(ready), .psel(psel), .cb(cb), .q(q), .q_rep(q_rep)
    );

    // Clock, 10 MHz
    always #50 clk = ~clk;

    localparam real INTACT_OHM = 200.0;
    localparam real PROGRAMMED_OHM = 20e3;
    localparam real HIGHEST_PROGRAMMED_OHM = 100e3;
    localparam int  LOWEST_GOOD_CODE = 16;
    localparam int  CAL_CYCLES = 16;
    localparam int  CELL_ROWS = REPAIR ? 68 : 16;
    localparam int  READ_ROWS = REPAIR ? 66 : 16;
    localparam int  RECAL_EDGES = REPAIR ? 9 : 7;

    // Checks
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string name, input string seen);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, seen);
        end
    endtask

    // Expected reads
    // The bench reads the model's table itself and takes each read as one pole. At T2 the
    // node S leaves ground for V_f = I_0 / G with time constant C / G, where
    //   I_0 = sum over the set bits of (i_bit + g_bit * v_trip) - i_leak
    //   G   = sum over the set bits of g_bit + 1 / (R_fuse + r_series)
    // and a cell reads '1' when S crosses v_trip before the rising edge that ends the read,
    // the next one for a normal read and the one after for a margin read.
    localparam real NEVER_OHM = 1e15;

    real v_trip;
    real r_series;
    real i_leak;
    real c_bitline;
    real t2_ns;
    real i_bit [0:5];
    real g_bit [0:5];
    real threshold_ohm [1:63];
    real margin_threshold_ohm [1:63];

    task automatic read_table(input string path);
        int    file;
        int    found = 0;
        string line;
        string key;
        real   value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tb_logic: no table %s", path);
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s %f", key, value) != 2)
                continue;
            found++;
            if (key == "v_trip")
                v_trip = value;
            else if (key == "r_series")
                r_series = value;
            else if (key == "i_leak")
                i_leak = value;
            else if (key == "c_bitline")
                c_bitline = value;
            else if (key == "t2")
                t2_ns = value * 1e9;
            else
                found--;
            for (int k = 0; k < 6; k++) begin
                if (key == $sformatf("i_bit%0d", k)) begin
                    i_bit[k] = value;
                    found++;
                end
                if (key == $sformatf("g_bit%0d", k)) begin
                    g_bit[k] = value;
                    found++;
                end
            end
        end
        $fclose(file);
        if (found != 17)
            $fatal(1, "tb_logic: table %s gives %0d of the 17 read parameters", path, found);
        if (v_trip <= 0.0 || r_series < 0.0 || c_bitline <= 0.0 || t2_ns <= 0.0 || t2_ns >= 100.0)
            $fatal(1, "tb_logic: table %s has a read parameter out of range", path);
        for (int c = 1; c <= 63; c++) begin
            threshold_ohm[c] = latched_threshold(c, 1);
            margin_threshold_ohm[c] = latched_threshold(c, 2);
        end
    endtask

    function automatic bit expect_bit(input real fuse_ohm, input int bus, input int cycles);
        real drive = -i_leak;
        real conductance = 1.0 / (fuse_ohm + r_series);
        real final_v;
        real settle_ns;
        for (int k = 0; k < 6; k++)
            if (bus[k]) begin
                drive += i_bit[k] + g_bit[k] * v_trip;
                conductance += g_bit[k];
            end
        final_v = drive / conductance;
        if (final_v <= v_trip)
            return 1'b0;
        settle_ns = 1e9 * c_bitline / conductance * $ln(final_v / (final_v - v_trip));
        return settle_ns < 100.0 * cycles - t2_ns;
    endfunction

    // Lowest fuse that reads '1' at a code, by bisection
    function automatic real latched_threshold(input int bus, input int cycles);
        real low = 1.0;
        real high = NEVER_OHM;
        if (!expect_bit(high, bus, cycles))
            return NEVER_OHM;
        repeat (100) begin
            real middle = $sqrt(low * high);
            if (expect_bit(middle, bus, cycles))
                high = middle;
            else
                low = middle;
        end
        return high;
    endfunction

    // Lowest code that reads the reference as '1', 64 for none
    function automatic int expect_code(input real reference_ohm);
        for (int c = 1; c <= 63; c++)
            if (expect_bit(reference_ohm, c, 1))
                return c;
        return 64;
    endfunction

    // Reference midway, in ratio, between the thresholds of codes c - 1 and c
    function automatic real reference_for(input int c);
        if (c == 1 || threshold_ohm[c - 1] >= NEVER_OHM)
            return 2.0 * threshold_ohm[c];
        return $sqrt(threshold_ohm[c] * threshold_ohm[c - 1]);
    endfunction

    function automatic logic [7:0] expect_byte(input int r, input int bus, input int cycles);
        logic [7:0] b;
        for (int c = 0; c < 8; c++)
            b[c] = expect_bit(model.r_fuse[r][c], bus, cycles);
        return b;
    endfunction

    // Selects of an array row
    function automatic logic [LOCAL_ROWS-1:0] expect_row(input int r);
        return (r >= 64) ? LOCAL_ROWS'(1) << 16 : LOCAL_ROWS'(1) << (r % 16);
    endfunction

    function automatic int segment_of(input int r);
        return (r >= 64) ? r - 64 : r / 16;
    endfunction

    function automatic logic [SEGMENTS-1:0] expect_rden(input int r);
        return SEGMENTS'(1) << segment_of(r);
    endfunction

    function automatic logic [SELECTS-1:0] expect_psel(input int r, input int c);
        return SELECTS'(1) << (8 * segment_of(r) + c);
    endfunction

    // Every output at its reset value
    function automatic bit at_reset_values();
        return dout === 8'd0 && ready === 1'b0 && cal_fail === 1'b0 && busy === 1'b0 &&
               code === 6'd0 && row === '0 && rep === 1'b0 && rden === '0 &&
               wwl === 1'b0 && pre_off === 1'b0 && extend === 1'b0 && psel === '0 &&
               cb === 6'd0 && red_fail === 1'b0;
    endfunction

    function automatic string outputs_seen();
        return $sformatf("dout %h ready %b cal_fail %b busy %b code %0d row %h rep %b rden %b wwl %b pre_off %b extend %b psel %h cb %0d red_fail %b",
                         dout, ready, cal_fail, busy, code, row, rep, rden, wwl, pre_off, extend, psel, cb,
                         red_fail);
    endfunction

    // Fill the array
    task automatic fill(input real value);
        for (int r = 0; r < CELL_ROWS; r++)
            for (int c = 0; c < 8; c++)
                model.r_fuse[r][c] = value;
    endtask

    // Fill the data and spare rows with a pattern, leaving the records blank
    task automatic fill_pattern(input bit inverse);
        fill(INTACT_OHM);
        for (int r = 0; r < READ_ROWS; r++)
            for (int c = 0; c < 8; c++)
                model.r_fuse[r][c] = (((r + c) % 2 == 1) ^ inverse) ? PROGRAMMED_OHM : INTACT_OHM;
    endtask

    // Reset, release and wait for ready
    task automatic power_up(input real reference_ohm, output int cycles);
        @(negedge clk);
        rst_n = 1'b0;
        rd = 1'b0;
        pgm = 1'b0;
        margin = 1'b0;
        recal = 1'b0;
        model.r_ref = reference_ohm;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        cycles = 0;
        while (!ready && cycles < 3 * CAL_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        @(negedge clk);
    endtask

    // Calibrate against one reference and check the code and cal_fail
    // No code reading '1' leaves the search at 64, which the controller gives as 63.
    task automatic calibrate(input string name, input real reference_ohm);
        int cycles;
        int want;
        bit want_fail;
        want = expect_code(reference_ohm);
        want_fail = (want > 63) || (want < LOWEST_GOOD_CODE);
        if (want > 63)
            want = 63;
        power_up(reference_ohm, cycles);
        check(ready && cycles <= CAL_CYCLES, {name, "_ready"},
              $sformatf("ready %b after %0d cycles", ready, cycles));
        check(code == want && cal_fail == want_fail, name,
              $sformatf("reference %.1f Ohm gave code %0d cal_fail %b, expected %0d and %b",
                        reference_ohm, code, cal_fail, want, want_fail));
        check(!rden && !rep && row == 0 && cb == 0, {name, "_idle"}, outputs_seen());
    endtask

    // Selects that the last read_row saw at its request edge
    logic [LOCAL_ROWS-1:0] seen_row;
    logic [SEGMENTS-1:0]   seen_rden;

    // Read one row, wait for its byte and return the bus used
    // A margin read evaluates over two cycles, so its byte comes one edge later.
    task automatic read_row(input int r, input bit use_margin, output logic [7:0] value,
                            output logic [5:0] bus);
        rd = 1'b1;
        addr = ADDR_BITS'(r);
        margin = use_margin;
        @(posedge clk);
        #1;
        bus = cb;
        seen_row = row;
        seen_rden = rden;
        @(negedge clk);
        rd = 1'b0;
        margin = 1'b0;
        if (use_margin)
            @(negedge clk);
        @(posedge clk);
        #1;
        value = dout;
        @(negedge clk);
    endtask

    // Read every data and spare row back to back, one byte a cycle or one every two at margin
    task automatic read_all(input string name, input int bus, input bit use_margin);
        logic [7:0] want [0:READ_ROWS-1];
        int errors = 0;
        for (int r = 0; r < READ_ROWS; r++)
            want[r] = expect_byte(r, bus, use_margin ? 2 : 1);
        rd = 1'b1;
        margin = use_margin;
        for (int r = 0; r <= READ_ROWS; r++) begin
            addr = ADDR_BITS'(r);
            rd = (r < READ_ROWS);
            @(posedge clk);
            #1;
            if (r < READ_ROWS && !(rden == expect_rden(r) && row == expect_row(r) && cb == bus)) begin
                errors++;
                $display("  %s: row %0d request saw rden %b row %h cb %0d", name, r, rden, row, cb);
            end
            if (r > 0 && dout !== want[r - 1]) begin
                errors++;
                $display("  %s: row %0d read %h, expected %h", name, r - 1, dout, want[r - 1]);
            end
            if (use_margin && r < READ_ROWS) begin
                @(negedge clk);
                @(posedge clk);
                #1;
                if (!(rden == expect_rden(r) && row == expect_row(r) && cb == bus && extend)) begin
                    errors++;
                    $display("  %s: row %0d not held over its second edge", name, r);
                end
            end
            @(negedge clk);
        end
        margin = 1'b0;
        rd = 1'b0;
        check(errors == 0, name, $sformatf("%0d wrong cycles", errors));
    endtask

    // Request reads after cal_fail and watch that none starts
    task automatic blocked_reads(input string name);
        int seen = 0;
        fill(HIGHEST_PROGRAMMED_OHM);
        for (int r = 0; r < 16; r += 5) begin
            rd = 1'b1;
            addr = ADDR_BITS'(r);
            margin = r[0];
            repeat (2) begin
                @(posedge clk);
                #1;
                if (rden || wwl || row != 0 || dout != 0 || cb != 0)
                    seen++;
            end
            @(negedge clk);
        end
        rd = 1'b0;
        margin = 1'b0;
        pgm = 1'b1;
        addr = ADDR_BITS'(3);
        pcol = 3'd2;
        repeat (4) begin
            @(posedge clk);
            #1;
            if (wwl || psel != 0 || pre_off || busy)
                seen++;
        end
        @(negedge clk);
        pgm = 1'b0;
        check(seen == 0, name, $sformatf("%0d edges with a read or program started", seen));
        fill(INTACT_OHM);
    endtask

    // Program edge log
    int edge_count = 0;
    int wwl_on, wwl_off, pre_off_on, pre_off_off, psel_on, psel_off, rden_seen, select_errors;
    int program_cell = 0;
    always @(posedge clk) begin
        edge_count++;
        #1;
        if (rden && (wwl || psel != 0))
            rden_seen++;
        if (psel != 0 && (psel != expect_psel(program_cell, pcol) || row != expect_row(program_cell)))
            select_errors++;
    end

    // Pulse the fuse at address r and column c, which lies in array_row
    task automatic program_fuse(input int r, input int c, input int pulse_cycles, input int array_row);
        logic last_wwl, last_pre_off, last_psel;
        wwl_on = -1; wwl_off = -1; pre_off_on = -1; pre_off_off = -1;
        psel_on = -1; psel_off = -1; rden_seen = 0; select_errors = 0;
        last_wwl = wwl; last_pre_off = pre_off; last_psel = |psel;
        program_cell = array_row;
        addr = ADDR_BITS'(r);
        pcol = c[2:0];
        pgm = 1'b1;
        rd = 1'b1;
        for (int cycle = 0; cycle < pulse_cycles + 10; cycle++) begin
            @(posedge clk);
            #2;
            if (wwl && !last_wwl) wwl_on = edge_count;
            if (!wwl && last_wwl) wwl_off = edge_count;
            if (pre_off && !last_pre_off) pre_off_on = edge_count;
            if (!pre_off && last_pre_off) pre_off_off = edge_count;
            if ((|psel) && !last_psel) psel_on = edge_count;
            if (!(|psel) && last_psel) psel_off = edge_count;
            last_wwl = wwl; last_pre_off = pre_off; last_psel = |psel;
            @(negedge clk);
            if (cycle == pulse_cycles)
                pgm = 1'b0;
        end
        while (busy)
            @(negedge clk);
        rd = 1'b0;
    endtask

    // Drive the controller to a state, assert reset there and check every output
    // RECALIBRATE reaches CALIBRATE by a recal request, and MARGIN_HOLD is left with extend high.
    task automatic reset_in(input string state_name, input real reference_ohm);
        int cycles;
        int waited = 0;
        bit held;
        string target;
        target = state_name;
        if (state_name == "RECALIBRATE")
            target = "CALIBRATE";
        power_up(reference_ohm, cycles);
        if (state_name == "CALIBRATE" || state_name == "WAIT_RESET") begin
            rst_n = 1'b0;
            @(negedge clk);
            rst_n = 1'b1;
        end else if (state_name == "RECALIBRATE" || state_name.substr(0, 3) == "LOAD") begin
            recal = 1'b1;
        end else if (state_name == "READ" || state_name == "MARGIN_HOLD") begin
            rd = 1'b1;
            addr = ADDR_BITS'(6);
            margin = state_name == "MARGIN_HOLD";
        end else if (state_name != "IDLE") begin
            pgm = 1'b1;
            addr = ADDR_BITS'(6);
            pcol = 3'd1;
        end
        while (waited < 40) begin
            @(posedge clk);
            #20;
            waited++;
            if (state_name == "READ" ? (dut.state.name() == "IDLE" && rden)
                                     : (dut.state.name() == target))
                break;
            // End the pulse after a few cycles to reach the closing states
            if (dut.state.name() == "PGM_PSEL_ON" && waited > 6)
                pgm = 1'b0;
        end
        check(waited < 40, {"reach_", state_name}, $sformatf("state %s", dut.state.name()));
        if (state_name == "MARGIN_HOLD") begin
            @(negedge clk);
            #5;
            check(extend, "extend_before_reset", outputs_seen());
        end
        rst_n = 1'b0;
        #1;
        check(at_reset_values(), {"reset_in_", state_name}, outputs_seen());
        @(posedge clk);
        #1;
        held = at_reset_values();
        @(negedge clk);
        rd = 1'b0;
        pgm = 1'b0;
        margin = 1'b0;
        recal = 1'b0;
        check(held, {"reset_held_in_", state_name}, outputs_seen());
        fill(INTACT_OHM);
    endtask

    // Repair row 40 with spare row 64 and record 0
    // Record 0 is 1110_1000: valid, parity, row 40 (two ones, so the parity bit is set).
    localparam logic [7:0] RECORD = 8'hE8;
    localparam logic [7:0] TRIM = 8'hA5;
    localparam int         LATE_COLUMN = 1;

    task automatic repair_row(input real reference_ohm);
        logic [7:0] value;
        logic [5:0] bus;
        int order_before;
        int wrong;
        int pulses;
        int repaired = 40;
        int spare = 64;
        $display("logic: repair of row %0d by spare row 64 and record 0", repaired);
        fill(INTACT_OHM);
        calibrate("calibrate_repair", reference_ohm);
        order_before = model.order_errors;

        // Write the trim byte into the spare row and verify it at margin
        pulses = 0;
        for (int c = 0; c < 8; c++)
            if (TRIM[c]) begin
                program_fuse(spare, c, 5, spare);
                pulses += (select_errors == 0 && psel_on > 0);
            end
        read_row(spare, 1'b1, value, bus);
        check(pulses == 4 && value === TRIM && seen_row == expect_row(spare) && seen_rden == 4'b0001,
              "repair_spare_written", $sformatf("%0d pulses, spare reads %h at margin", pulses, value));

        // Write the address and parity bits of record 0 and verify them at margin
        for (int c = 0; c < 7; c++)
            if (RECORD[c])
                program_fuse(66, c, 5, 66);
        read_row(66, 1'b1, value, bus);
        check(value === (RECORD & 8'h7F) && seen_rden == 4'b0100, "repair_record_address",
              $sformatf("record 0 reads %h at margin", value));
        read_row(repaired, 1'b0, value, bus);
        check(value === 8'h00 && seen_row == expect_row(repaired) && seen_rden == expect_rden(repaired) &&
              !red_fail, "repair_not_applied_without_valid",
              $sformatf("row %0d reads %h through row %h rden %b, red_fail %b", repaired, value,
                        seen_row, seen_rden, red_fail));

        // Pulse the valid bit last, which reloads the map while busy is high
        program_fuse(66, 7, 5, 66);
        read_row(66, 1'b1, value, bus);
        check(value === RECORD && !red_fail, "repair_record_valid",
              $sformatf("record 0 reads %h at margin, red_fail %b", value, red_fail));

        // Read the repaired row from its spare
        read_row(repaired, 1'b0, value, bus);
        check(value === TRIM && seen_row == expect_row(spare) && seen_rden == expect_rden(spare),
              "repair_read_from_spare",
              $sformatf("row %0d reads %h through row %h rden %b", repaired, value, seen_row, seen_rden));

        // Pulse a bit of the repaired row and find it in the spare
        program_fuse(repaired, LATE_COLUMN, 5, spare);
        wrong = 0;
        for (int c = 0; c < 8; c++) begin
            if (model.r_fuse[repaired][c] != INTACT_OHM)
                wrong++;
            if (model.r_fuse[spare][c] != ((TRIM[c] || c == LATE_COLUMN) ? model.r_blown : INTACT_OHM))
                wrong++;
        end
        check(wrong == 0 && select_errors == 0 && rden_seen == 0, "repair_pulse_into_spare",
              $sformatf("%0d cells wrong, %0d wrong selects", wrong, select_errors));
        read_row(repaired, 1'b1, value, bus);
        check(value === (TRIM | (8'd1 << LATE_COLUMN)), "repair_margin_read_after_pulse",
              $sformatf("row %0d reads %h at margin", repaired, value));
        check(model.order_errors == order_before, "repair_model_order",
              $sformatf("%0d order errors", model.order_errors - order_before));
        fill(INTACT_OHM);
    endtask

    int    targets [11] = '{16, 17, 20, 24, 29, 35, 41, 48, 55, 62, 63};
    int    low_targets [2] = '{15, 11};
    real   table_reference;
    string states [14] = '{"WAIT_RESET", "CALIBRATE", "RECALIBRATE", "IDLE", "READ",
                           "MARGIN_HOLD", "PGM_RDEN_OFF", "PGM_WWL_ON", "PGM_PRE_OFF",
                           "PGM_PSEL_ON", "PGM_PSEL_OFF", "PGM_PRE_ON", "PGM_WWL_OFF",
                           "PGM_RECOVER"};
    string table_path;
    logic [7:0] value;
    logic [5:0] bus;
    int want;
    int wrong_cells;
    int order_before;
    int cycles;
    int old_code;
    int new_code;
    int edges;
    bit code_held;
    real between_ohm;

    initial begin
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "tb_logic: no +table=");
        model.load_table(table_path);
        read_table(table_path);
        table_reference = model.r_ref;
        fill(INTACT_OHM);
        model.r_blown = PROGRAMMED_OHM;
        $display("tb_logic: table %s, threshold %.1f Ohm at code 16, %.1f at 35, %.1f at 63",
                 table_path, threshold_ohm[16], threshold_ohm[35], threshold_ohm[63]);

        // Calibrate over the code range
        $display("logic: calibration over the code range");
        calibrate("calibrate_table_reference", table_reference);
        foreach (targets[i])
            calibrate($sformatf("calibrate_code_%0d", targets[i]), reference_for(targets[i]));

        // Calibrate below the lowest usable code, shorted and open
        $display("logic: cal_fail and blocked reads");
        foreach (low_targets[i]) begin
            calibrate($sformatf("calibrate_code_%0d", low_targets[i]), reference_for(low_targets[i]));
            blocked_reads($sformatf("blocked_code_%0d", low_targets[i]));
        end
        calibrate("calibrate_shorted", 0.0);
        blocked_reads("blocked_shorted");
        calibrate("calibrate_open", 1e12);
        blocked_reads("blocked_open");

        // Margin and normal codes at every usable code
        // Column c % 8 of row 1 sits between the margin and the normal threshold. Column
        // (c + 5) % 8 sits between the margin threshold latched after one cycle and after
        // two, so it reads '1' only if the margin read evaluates over both cycles.
        $display("logic: normal and margin codes 16 to 63");
        order_before = model.order_errors;
        for (int c = LOWEST_GOOD_CODE; c <= 63; c++) begin
            int m;
            want = expect_code(reference_for(c));
            m = (2 * want) / 3;
            power_up(reference_for(c), cycles);
            fill(INTACT_OHM);
            model.r_fuse[1][c % 8] = $sqrt(threshold_ohm[want] * margin_threshold_ohm[m]);
            model.r_fuse[1][(c + 3) % 8] = HIGHEST_PROGRAMMED_OHM;
            between_ohm = $sqrt(threshold_ohm[m] * margin_threshold_ohm[m]);
            model.r_fuse[1][(c + 5) % 8] = between_ohm;
            read_row(1, 1'b0, value, bus);
            check(code == want && bus == want && value === expect_byte(1, want, 1),
                  $sformatf("normal_read_code_%0d", c),
                  $sformatf("code %0d, cb %0d, dout %h, expected code %0d and dout %h", code, bus,
                            value, want, expect_byte(1, want, 1)));
            read_row(1, 1'b1, value, bus);
            check(bus == m && value === expect_byte(1, m, 2) && value[(c + 5) % 8] === 1'b1 &&
                  !expect_bit(between_ohm, m, 1),
                  $sformatf("margin_code_%0d", c),
                  $sformatf("cb %0d, dout %h, expected cb %0d and dout %h", bus, value, m,
                            expect_byte(1, m, 2)));
        end
        check(model.order_errors == order_before, "margin_model_order",
              $sformatf("%0d order errors", model.order_errors - order_before));
        fill(INTACT_OHM);

        // Both patterns, every row, one byte a cycle
        $display("logic: checkerboard and inverse");
        want = expect_code(reference_for(35));
        calibrate("calibrate_patterns", reference_for(35));
        order_before = model.order_errors;
        fill_pattern(1'b0);
        read_all("checkerboard", want, 1'b0);
        fill_pattern(1'b1);
        read_all("inverse_checkerboard", want, 1'b0);
        if (REPAIR) begin
            read_all("inverse_checkerboard_margin", (2 * want) / 3, 1'b1);
            fill_pattern(1'b0);
            read_all("checkerboard_margin", (2 * want) / 3, 1'b1);
            check(model.order_errors == order_before && !red_fail, "patterns_model_order",
                  $sformatf("%0d order errors, red_fail %b", model.order_errors - order_before, red_fail));
        end
        fill(INTACT_OHM);

        // Program one fuse and read its row
        $display("logic: program pulse");
        want = expect_code(reference_for(35));
        calibrate("calibrate_program", reference_for(35));
        order_before = model.order_errors;
        program_fuse(13, 6, 5, 13);
        check(wwl_on > 0 && pre_off_on > wwl_on && psel_on > pre_off_on, "program_order_on",
              $sformatf("wwl at %0d, pre_off at %0d, psel at %0d", wwl_on, pre_off_on, psel_on));
        check(psel_off > psel_on && pre_off_off > psel_off && wwl_off > pre_off_off,
              "program_order_off",
              $sformatf("psel off at %0d, pre_off off at %0d, wwl off at %0d", psel_off, pre_off_off, wwl_off));
        check(rden_seen == 0 && select_errors == 0, "program_selects",
              $sformatf("%0d edges with rden, %0d with a wrong select", rden_seen, select_errors));
        check(model.order_errors == order_before, "program_model_order",
              $sformatf("%0d order errors", model.order_errors - order_before));
        wrong_cells = 0;
        for (int r = 0; r < CELL_ROWS; r++)
            for (int c = 0; c < 8; c++)
                if (model.r_fuse[r][c] != ((r == 13 && c == 6) ? model.r_blown : INTACT_OHM))
                    wrong_cells++;
        check(wrong_cells == 0, "program_blows_one_cell", $sformatf("%0d cells wrong", wrong_cells));
        repeat (2) @(negedge clk);
        read_row(13, 1'b0, value, bus);
        check(value === 8'h40 && value === expect_byte(13, want, 1), "program_read_back",
              $sformatf("row 13 read %h, expected %h", value, expect_byte(13, want, 1)));
        fill(INTACT_OHM);

        // Calibrate on the table, read, recalibrate at a lower reference and read again
        // Cell (2, 4) sits between the thresholds of the new and the old code.
        $display("logic: recalibration");
        old_code = expect_code(table_reference);
        new_code = expect_code(reference_for(old_code + 6));
        calibrate("calibrate_before_recal", table_reference);
        order_before = model.order_errors;
        model.r_fuse[2][4] = $sqrt(threshold_ohm[old_code] * threshold_ohm[new_code]);
        model.r_fuse[2][7] = HIGHEST_PROGRAMMED_OHM;
        read_row(2, 1'b0, value, bus);
        check(bus == old_code && value === expect_byte(2, old_code, 1) && value === 8'h80,
              "read_before_recal", $sformatf("cb %0d, dout %h", bus, value));
        model.r_ref = reference_for(old_code + 6);
        recal = 1'b1;
        @(posedge clk);
        #1;
        check(!ready && rep && rden == SEGMENTS'(1) && cb == 32 && code == old_code, "recal_taken",
              outputs_seen());
        @(negedge clk);
        recal = 1'b0;
        edges = 1;
        code_held = 1'b1;
        while (!ready && edges < CAL_CYCLES) begin
            @(posedge clk);
            #1;
            edges++;
            // Expect the old code through the trials only. At 64 rows the new code comes out
            // when the search ends, two edges before ready, because the record reads use it.
            if (rep && code != old_code)
                code_held = 1'b0;
        end
        @(negedge clk);
        check(ready && !cal_fail && code == new_code && new_code != old_code && edges == RECAL_EDGES &&
              code_held, "recalibrate",
              $sformatf("code %0d after %0d edges, expected %0d after %0d, old code held %b", code,
                        edges, new_code, RECAL_EDGES, code_held));
        read_row(2, 1'b0, value, bus);
        check(bus == new_code && value === expect_byte(2, new_code, 1) && value === 8'h90,
              "read_after_recal", $sformatf("cb %0d, dout %h", bus, value));
        read_row(2, 1'b1, value, bus);
        check(bus == (2 * new_code) / 3 && value === expect_byte(2, (2 * new_code) / 3, 2),
              "margin_read_after_recal", $sformatf("cb %0d, dout %h", bus, value));
        check(model.order_errors == order_before, "recal_model_order",
              $sformatf("%0d order errors", model.order_errors - order_before));
        fill(INTACT_OHM);

        // Repair a row in the order of the record rules, then read and pulse it through the map
        if (REPAIR)
            repair_row(reference_for(35));

        // Reset in every state
        $display("logic: reset in every state");
        foreach (states[i])
            reset_in(states[i], reference_for(35));
        if (REPAIR) begin
            reset_in("LOAD_FIRST", reference_for(35));
            reset_in("LOAD_SECOND", reference_for(35));
        end

        $display("logic: %0d checks, %0d failures", checks, failures);
        $finish(0);
    end

endmodule
