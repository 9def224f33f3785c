// hf_ctrl testbench

`timescale 1ns/1ps

module tb_hf_ctrl;

    localparam int ROWS = 16;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        rd = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic        margin = 1'b0;
    logic        pgm = 1'b0;
    logic [2:0]  pcol = 3'd0;
    logic        recal = 1'b0;
    logic [7:0]  q = 8'd0;
    logic        q_rep = 1'b0;
    `include "hf_ctrl_dut.svh"

    // Clock, 10 MHz
    always #50 clk = ~clk;

    // Behavioural replica and columns
    // A column reads '1' when its fuse exceeds the threshold K/cb. K is set so that
    // the replica's 10 kOhm reference trips exactly at replica_code.
    integer replica_code = 35;
    bit     replica_short = 1'b0;
    bit     replica_open = 1'b0;
    real    fuse_ohm [0:15][0:7];
    integer replica_trials = 0;
    integer trial_codes [0:7];

    function automatic bit column_reads_one(real r_fuse, integer code_bus);
        real k_ohm;
        k_ohm = 10000.0 * replica_code;
        return (code_bus > 0) && (r_fuse * code_bus >= k_ohm);
    endfunction

    // Update the latches after T2 of each read cycle
    always @(posedge clk) begin
        #40;
        if (rden && rep) begin
            if (replica_trials < 8)
                trial_codes[replica_trials] = cb;
            replica_trials = replica_trials + 1;
            if (replica_short)
                q_rep = 1'b0;
            else if (replica_open)
                q_rep = (cb != 0);
            else
                q_rep = column_reads_one(10000.0, cb);
        end else if (rden) begin
            for (int c = 0; c < 8; c++)
                for (int r = 0; r < 16; r++)
                    if (row[r])
                        q[c] = column_reads_one(fuse_ohm[r][c], cb);
        end
    end

    // Check bookkeeping
    `include "tb_check.svh"
    integer reset_unknowns = 0;

    // Watch every output for unknown values at each edge
    always @(negedge clk) begin
        if ((^{dout, ready, cal_fail, busy, code, row, rep, rden, wwl,
                pre_off, extend, psel, cb, red_fail}) === 1'bx)
            reset_unknowns++;
    end

    // Watch red_fail, which has no record to report at 16 rows
    integer red_fail_edges = 0;
    always @(negedge clk)
        if (red_fail !== 1'b0)
            red_fail_edges++;

    // Watch extend: it moves only while the clock is low, and at every rising edge where
    // it is high the read keeps its row, rden and code, and busy falls
    integer extend_rises = 0;
    integer extend_while_high = 0;
    integer extend_hold_errors = 0;
    time    extend_rise_time = 0;
    time    extend_fall_time = 0;
    always @(extend) begin
        if (clk !== 1'b0)
            extend_while_high++;
        if (extend === 1'b1) begin
            extend_rises++;
            extend_rise_time = $time;
        end else begin
            extend_fall_time = $time;
        end
    end
    always @(posedge clk) begin
        logic [15:0] row_before;
        logic [5:0]  cb_before;
        logic        held;
        if (extend === 1'b1) begin
            row_before = row;
            cb_before = cb;
            held = rden && busy;
            #1;
            if (!(held && rden && !busy && row == row_before && cb == cb_before))
                extend_hold_errors++;
        end
    end

    // Watch the decoded row and the blocked state
    integer bad_onehot = 0;
    always @(negedge clk) begin
        if (rden && !rep && !$onehot(row))
            bad_onehot++;
        if (wwl && !$onehot(row))
            bad_onehot++;
    end

    // Fill the array with a pattern
    task automatic load_pattern(input bit inverse);
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 8; c++)
                fuse_ohm[r][c] = (((r + c) % 2 == 1) ^ inverse) ? 20000.0 : 136.0;
    endtask

    function automatic logic [7:0] pattern_byte(input int r, input bit inverse);
        logic [7:0] b;
        for (int c = 0; c < 8; c++)
            b[c] = ((r + c) % 2 == 1) ^ inverse;
        return b;
    endfunction

    // Reset and wait for calibration
    task automatic power_up(output integer cycles);
        replica_trials = 0;
        rst_n = 1'b0;
        rd = 1'b0;
        pgm = 1'b0;
        recal = 1'b0;
        q_rep = 1'b0;
        repeat (3) @(posedge clk);
        #20;
        rst_n = 1'b1;
        cycles = 0;
        while (!ready && cycles < 40) begin
            @(posedge clk);
            cycles++;
        end
        #1;
    endtask

    integer cycles;

    // Run one calibration case
    task automatic calibrate_case(input integer threshold, input bit shorted,
                                  input bit open_ref, input integer expect_code,
                                  input bit expect_fail, input string label);
        replica_code = threshold;
        replica_short = shorted;
        replica_open = open_ref;
        power_up(cycles);
        check(ready && cycles <= 16, $sformatf("%s: ready after %0d cycles", label, cycles));
        check(replica_trials == 6, $sformatf("%s: %0d replica trials", label, replica_trials));
        check(cal_fail == expect_fail, $sformatf("%s: cal_fail %0b", label, cal_fail));
        if (!shorted)
            check(code == expect_code, $sformatf("%s: code %0d, expected %0d", label, code, expect_code));
        check(!rden && !rep && cb == 0 && row == 0, $sformatf("%s: idle after calibration", label));
    endtask

    // Read one row and return the byte seen at the edge that ends the read
    // A margin read holds its row, rden and code over one more edge, with busy high before it.
    task automatic read_row(input int r, input bit use_margin, output logic [7:0] byte_out,
                            output logic [5:0] bus, output bit timing_ok);
        @(negedge clk);
        rd = 1'b1;
        addr = r[3:0];
        margin = use_margin;
        @(posedge clk);
        #1;
        bus = cb;
        timing_ok = rden && row == (16'd1 << r) && !rep && busy == use_margin;
        rd = 1'b0;
        margin = 1'b0;
        if (use_margin) begin
            @(posedge clk);
            #1;
            timing_ok = timing_ok && rden && row == (16'd1 << r) && cb == bus && !busy;
        end
        @(posedge clk);
        #1;
        byte_out = dout;
        timing_ok = timing_ok && !rden;
    endtask

    // Run the program sequence and log the edge of each step
    integer edge_count = 0;
    integer wwl_on, pre_off_on, psel_on, psel_off, pre_off_off, wwl_off, busy_on, busy_off;
    integer rden_during_pgm;
    always @(posedge clk) edge_count++;

    task automatic program_fuse(input int r, input int c, input int hold_cycles);
        wwl_on = -1; pre_off_on = -1; psel_on = -1; psel_off = -1;
        pre_off_off = -1; wwl_off = -1; busy_on = -1; busy_off = -1;
        rden_during_pgm = 0;
        @(negedge clk);
        addr = r[3:0];
        pcol = c[2:0];
        pgm = 1'b1;
        rd = 1'b1;
        fork
            begin
                repeat (hold_cycles) @(posedge clk);
                @(negedge clk);
                pgm = 1'b0;
                while (busy) @(negedge clk);
                rd = 1'b0;
            end
            begin
                logic p_wwl, p_pre, p_psel, p_busy;
                p_wwl = wwl; p_pre = pre_off; p_psel = |psel; p_busy = busy;
                repeat (hold_cycles + 12) begin
                    @(posedge clk);
                    #1;
                    if (wwl && !p_wwl) wwl_on = edge_count;
                    if (!wwl && p_wwl) wwl_off = edge_count;
                    if (pre_off && !p_pre) pre_off_on = edge_count;
                    if (!pre_off && p_pre) pre_off_off = edge_count;
                    if ((|psel) && !p_psel) psel_on = edge_count;
                    if (!(|psel) && p_psel) psel_off = edge_count;
                    if (busy && !p_busy) busy_on = edge_count;
                    if (!busy && p_busy) busy_off = edge_count;
                    if (rden) rden_during_pgm++;
                    if (psel != 0 && (psel != (8'd1 << c) || row != (16'd1 << r)))
                        rden_during_pgm += 100;
                    p_wwl = wwl; p_pre = pre_off; p_psel = |psel; p_busy = busy;
                end
            end
        join
    endtask

    // Edge log of the recalibration cases
    integer rep_on, rden_on, ready_on, ready_off;
    task automatic clear_log();
        rep_on = -1; rden_on = -1; ready_on = -1; ready_off = -1;
    endtask
    always @(posedge clk) begin
        logic p_rep, p_rden, p_ready;
        p_rep = rep; p_rden = rden; p_ready = ready;
        #0.5;
        if (rep && !p_rep && rep_on < 0) rep_on = edge_count;
        if (rden && !p_rden && rden_on < 0) rden_on = edge_count;
        if (ready && !p_ready && ready_on < 0) ready_on = edge_count;
        if (!ready && p_ready && ready_off < 0) ready_off = edge_count;
    end

    // Raise recal for a number of edges, starting at the next one, and return that edge
    task automatic pulse_recal(input int edges, output integer first_edge);
        @(negedge clk);
        recal = 1'b1;
        first_edge = edge_count + 1;
        repeat (edges) @(negedge clk);
        recal = 1'b0;
    endtask

    // Wait for a recalibration to start and end, and count its edges from the one that takes
    // it to the one that raises ready, both included
    task automatic wait_recal(output integer edges);
        integer waited = 0;
        while ((rep_on < 0 || ready_on < 0) && waited < 60) begin
            @(negedge clk);
            waited++;
        end
        edges = (rep_on < 0 || ready_on < 0) ? -1 : ready_on - rep_on + 1;
    endtask

    // Stop a run that hangs, counting it as one failure
    initial begin
        #2ms;
        $display("FAIL  the testbench did not finish in 2 ms");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

    logic [7:0] got;
    logic [5:0] bus;
    bit         timing_ok;
    integer     errors;
    integer     blocked;
    integer     marked;
    integer     plan_rows [0:4];
    bit         plan_margin [0:4];
    logic [5:0] seen_cb [0:4];
    logic [15:0] seen_row [0:4];
    logic [7:0] seen_dout [0:4];
    bit         seen_busy [0:4];
    bit         seen_extend [0:4];
    bit         code_kept;
    bit         read_early;
    bit         program_early;

    initial begin
        for (int i = 0; i < 8; i++) trial_codes[i] = 0;
        load_pattern(1'b0);

        // Assert reset from an unknown start
        #1 rst_n = 1'b0;
        #29;
        check((^{dout, ready, cal_fail, busy, code, row, rep, rden, wwl,
                   pre_off, psel, cb}) !== 1'bx, "reset: no unknown output");
        check(!ready && !busy && !rden && !wwl && !pre_off && psel == 0 && row == 0 && cb == 0,
              "reset: every output off");

        // Calibration at several thresholds
        calibrate_case(35, 0, 0, 35, 0, "threshold 35");
        check(trial_codes[0] == 32 && trial_codes[1] == 48 && trial_codes[2] == 40 &&
              trial_codes[3] == 36 && trial_codes[4] == 34 && trial_codes[5] == 35,
              $sformatf("threshold 35: trial codes %0d %0d %0d %0d %0d %0d", trial_codes[0],
                        trial_codes[1], trial_codes[2], trial_codes[3], trial_codes[4],
                        trial_codes[5]));
        calibrate_case(20, 0, 0, 20, 0, "threshold 20");
        calibrate_case(63, 0, 0, 63, 0, "threshold 63");
        calibrate_case(16, 0, 0, 16, 0, "threshold 16");
        calibrate_case(15, 0, 0, 15, 1, "threshold 15");
        calibrate_case(35, 1, 0, 63, 1, "shorted reference");
        calibrate_case(35, 0, 1, 1, 1, "open reference");

        // Blocked reads after cal_fail
        blocked = 0;
        for (int r = 0; r < 4; r++) begin
            read_row(r, 1'b0, got, bus, timing_ok);
            if (rden || rep || row != 0 || cb != 0 || dout != 0)
                blocked++;
            if (timing_ok)
                blocked++;
        end
        check(blocked == 0 && dout == 0, "cal_fail: reads blocked and dout held at 0");

        // Program requests after cal_fail
        program_fuse(2, 2, 4);
        check(busy_on == -1 && wwl_on == -1 && psel_on == -1, "cal_fail: program blocked");

        // Checkerboard at one byte per cycle
        calibrate_case(35, 0, 0, 35, 0, "threshold 35 again");
        errors = 0;
        @(negedge clk);
        rd = 1'b1;
        margin = 1'b0;
        for (int r = 0; r < 16; r++) begin
            addr = r[3:0];
            @(posedge clk);
            #1;
            if (!(rden && row == (16'd1 << r) && cb == 35))
                errors++;
            if (r > 0 && dout != pattern_byte(r - 1, 1'b0))
                errors++;
            @(negedge clk);
        end
        rd = 1'b0;
        @(posedge clk);
        #1;
        if (dout != pattern_byte(15, 1'b0) || rden)
            errors++;
        check(errors == 0, $sformatf("checkerboard back to back: %0d errors", errors));

        // Inverse pattern, one read at a time
        load_pattern(1'b1);
        errors = 0;
        for (int r = 0; r < 16; r++) begin
            read_row(r, 1'b0, got, bus, timing_ok);
            if (got != pattern_byte(r, 1'b1) || !timing_ok)
                errors++;
        end
        check(errors == 0, $sformatf("inverse pattern with idle cycles: %0d errors", errors));

        // Dout changes only at the edge that ends the read
        @(negedge clk);
        rd = 1'b1;
        addr = 4'd2;
        @(posedge clk);
        #1;
        rd = 1'b0;
        got = dout;
        check(got == pattern_byte(15, 1'b1), "dout holds the previous byte during the read");
        @(posedge clk);
        #1;
        check(dout == pattern_byte(2, 1'b1), "dout valid at the second edge after the request");

        // Margin code
        fuse_ohm[5][3] = 12000.0;
        read_row(5, 1'b0, got, bus, timing_ok);
        check(bus == 35 && got[3] == 1'b1, $sformatf("normal read: cb %0d, weak fuse reads %0b", bus, got[3]));
        read_row(5, 1'b1, got, bus, timing_ok);
        check(bus == 23 && got[3] == 1'b0 && timing_ok,
              $sformatf("margin read: cb %0d, weak fuse reads %0b at the third edge, timing %0b",
                        bus, got[3], timing_ok));
        calibrate_case(20, 0, 0, 20, 0, "threshold 20 for margin");
        read_row(0, 1'b1, got, bus, timing_ok);
        check(bus == 13, $sformatf("margin code of 20 is %0d", bus));
        calibrate_case(63, 0, 0, 63, 0, "threshold 63 for margin");
        read_row(0, 1'b1, got, bus, timing_ok);
        check(bus == 42, $sformatf("margin code of 63 is %0d", bus));
        calibrate_case(22, 0, 0, 22, 0, "threshold 22 for margin");
        read_row(0, 1'b1, got, bus, timing_ok);
        check(bus == 14, $sformatf("margin code of 22 is %0d", bus));

        // Program sequence
        calibrate_case(35, 0, 0, 35, 0, "threshold 35 before program");
        program_fuse(15, 7, 5);
        check(busy_on > 0 && wwl_on == busy_on + 1 && pre_off_on == wwl_on + 1 &&
              psel_on == pre_off_on + 1,
              $sformatf("program on: busy %0d, wwl %0d, pre_off %0d, psel %0d",
                        busy_on, wwl_on, pre_off_on, psel_on));
        check(psel_off > psel_on && pre_off_off == psel_off + 1 && wwl_off == pre_off_off + 1 &&
              busy_off == wwl_off + 2,
              $sformatf("program off: psel %0d, pre_off %0d, wwl %0d, busy %0d",
                        psel_off, pre_off_off, wwl_off, busy_off));
        check(rden_during_pgm == 0, "program: no read and the right fuse selected");

        // Long pulse holds psel
        program_fuse(3, 0, 12);
        check(psel_off - psel_on >= 9, $sformatf("program: psel held %0d cycles", psel_off - psel_on));
        check(rden_during_pgm == 0, "program: read request ignored while pgm is high");

        // Short pulse never selects a column
        program_fuse(4, 2, 1);
        check(psel_on == -1 && wwl_off > wwl_on && busy_off > wwl_off,
              $sformatf("short pulse: psel %0d, wwl %0d to %0d, busy off %0d",
                        psel_on, wwl_on, wwl_off, busy_off));

        // Reset in the middle of a program pulse
        @(negedge clk);
        addr = 4'd9;
        pcol = 3'd4;
        pgm = 1'b1;
        repeat (5) @(posedge clk);
        #20;
        check(psel == 8'd16 && wwl && pre_off, "program pulse held before reset");
        rst_n = 1'b0;
        #1;
        check(psel == 0 && !wwl && !pre_off && row == 0 && !busy && !rden && !ready,
              "reset clears the program selects at once");
        pgm = 1'b0;
        #100;
        rst_n = 1'b1;
        cycles = 0;
        while (!ready && cycles < 40) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        check(ready && code == 35, "calibration after a reset mid-program");

        // First read after programming
        read_row(7, 1'b0, got, bus, timing_ok);
        check(timing_ok && got == pattern_byte(7, 1'b1), "read after program");

        // Margin read over two cycles, with a request held at the edge between
        load_pattern(1'b0);
        fuse_ohm[6][2] = 12000.0;
        read_row(6, 1'b0, got, bus, timing_ok);
        check(timing_ok && got == (pattern_byte(6, 1'b0) | 8'h04),
              $sformatf("normal read before the margin read: %h", got));
        extend_rises = 0;
        @(negedge clk);
        rd = 1'b1;
        addr = 4'd6;
        margin = 1'b1;
        @(posedge clk);
        #1;
        marked = edge_count;
        check(rden && row == (16'd1 << 6) && cb == 23 && busy && !extend,
              $sformatf("margin read at edge k: rden %0b row %h cb %0d busy %0b extend %0b",
                        rden, row, cb, busy, extend));
        addr = 4'd9;
        margin = 1'b0;
        @(negedge clk);
        #1;
        check(extend && extend_rises == 1 && extend_rise_time == $time - 1,
              $sformatf("extend rises at the falling edge of cycle k (%0d rises)", extend_rises));
        @(posedge clk);
        #1;
        check(rden && row == (16'd1 << 6) && cb == 23 && !busy && extend && dout == got,
              $sformatf("edge k+1 holds the read and takes no request: rden %0b row %h cb %0d busy %0b dout %h",
                        rden, row, cb, busy, dout));
        rd = 1'b0;
        @(negedge clk);
        #1;
        check(!extend && extend_fall_time == $time - 1 && extend_fall_time - extend_rise_time == 100,
              $sformatf("extend high for exactly one cycle (%0t to %0t)", extend_rise_time, extend_fall_time));
        @(posedge clk);
        #1;
        check(edge_count == marked + 2 && dout == pattern_byte(6, 1'b0) && !rden && row == 0,
              $sformatf("margin byte at edge k+2: dout %h, rden %0b, row %h", dout, rden, row));
        check(extend_rises == 1, $sformatf("one extend for one margin read (%0d)", extend_rises));

        // Normal, margin and normal reads back to back
        fuse_ohm[9][5] = 12000.0;
        errors = 0;
        extend_rises = 0;
        @(negedge clk);
        rd = 1'b1;
        plan_rows = '{3, 9, 9, 4, 0};
        plan_margin = '{0, 1, 0, 0, 0};
        for (int i = 0; i < 5; i++) begin
            addr = plan_rows[i][3:0];
            margin = plan_margin[i];
            rd = (i < 4);
            @(posedge clk);
            #1;
            seen_cb[i] = cb;
            seen_row[i] = row;
            seen_dout[i] = dout;
            @(negedge clk);
        end
        rd = 1'b0;
        margin = 1'b0;
        if (!(seen_row[0] == (16'd1 << 3) && seen_cb[0] == 35)) errors++;
        if (!(seen_row[1] == (16'd1 << 9) && seen_cb[1] == 23)) errors++;
        if (!(seen_row[2] == (16'd1 << 9) && seen_cb[2] == 23)) errors++;
        if (!(seen_row[3] == (16'd1 << 4) && seen_cb[3] == 35)) errors++;
        if (seen_dout[1] != pattern_byte(3, 1'b0)) errors++;
        if (seen_dout[2] != pattern_byte(3, 1'b0)) errors++;
        if (seen_dout[3] != pattern_byte(9, 1'b0)) errors++;
        if (seen_dout[4] != pattern_byte(4, 1'b0)) errors++;
        check(errors == 0 && extend_rises == 1,
              $sformatf("normal, margin and normal reads: %0d errors, %0d extends", errors, extend_rises));
        fuse_ohm[9][5] = 136.0;

        // Two margin reads in a row
        errors = 0;
        extend_rises = 0;
        @(negedge clk);
        rd = 1'b1;
        margin = 1'b1;
        plan_rows = '{6, 6, 1, 1, 0};
        for (int i = 0; i < 5; i++) begin
            addr = plan_rows[i][3:0];
            rd = (i < 4);
            @(posedge clk);
            #1;
            seen_cb[i] = cb;
            seen_row[i] = row;
            seen_dout[i] = dout;
            seen_busy[i] = busy;
            @(negedge clk);
            #1;
            seen_extend[i] = extend;
        end
        rd = 1'b0;
        margin = 1'b0;
        for (int i = 0; i < 4; i++) begin
            if (seen_cb[i] != 23 || seen_row[i] != (16'd1 << plan_rows[i]))
                errors++;
            if (seen_busy[i] != (i % 2 == 0) || seen_extend[i] != (i % 2 == 0))
                errors++;
        end
        if (seen_dout[2] != pattern_byte(6, 1'b0) || seen_dout[4] != pattern_byte(1, 1'b0))
            errors++;
        check(errors == 0 && extend_rises == 2,
              $sformatf("two margin reads in a row: %0d errors, %0d extends", errors, extend_rises));
        fuse_ohm[6][2] = 136.0;

        // A pgm raised at the edge after a margin read is taken (busy) is ignored until it falls
        @(negedge clk);
        rd = 1'b1;
        addr = 4'd3;
        margin = 1'b1;
        @(posedge clk);
        @(negedge clk);
        rd = 1'b0;
        margin = 1'b0;
        pgm = 1'b1;
        addr = 4'd12;
        pcol = 3'd5;
        program_early = 1'b0;
        repeat (8) begin
            @(negedge clk);
            if (busy && !rden || wwl || pre_off || psel != 0)
                program_early = 1'b1;
        end
        pgm = 1'b0;
        check(!program_early && ready, "pgm raised during a margin read starts no program");
        @(posedge clk);

        // Recalibration at a new operating point, with a read held waiting
        replica_code = 40;
        replica_trials = 0;
        clear_log();
        @(negedge clk);
        recal = 1'b1;
        @(posedge clk);
        #1;
        marked = edge_count;
        check(!ready && !cal_fail && rep && rden && cb == 32 && code == 35 && ready_off == marked,
              $sformatf("recal taken at once: ready %0b rep %0b rden %0b cb %0d code %0d",
                        ready, rep, rden, cb, code));
        @(negedge clk);
        recal = 1'b0;
        rd = 1'b1;
        addr = 4'd2;
        code_kept = 1'b1;
        read_early = 1'b0;
        while (!ready && edge_count < marked + 20) begin
            @(negedge clk);
            if (!ready && code != 35)
                code_kept = 1'b0;
            if (row != 0 || busy || wwl)
                read_early = 1'b1;
        end
        wait_recal(cycles);
        check(ready && code == 40 && !cal_fail && cycles == 7 && replica_trials == 6,
              $sformatf("recalibration: code %0d, cal_fail %0b, ready after %0d cycles, %0d trials",
                        code, cal_fail, cycles, replica_trials));
        check(code_kept, "recalibration keeps the old code until the new one is found");
        @(posedge clk);
        #1;
        check(!read_early && edge_count == marked + 7 && rden && row == (16'd1 << 2) && cb == 40,
              $sformatf("held read taken at the first edge after ready: row %h cb %0d at edge %0d",
                        row, cb, edge_count - marked));
        rd = 1'b0;
        @(posedge clk);
        #1;
        check(dout == pattern_byte(2, 1'b0), "held read returns its byte");

        // A program requested during a recalibration never starts, even once ready is back
        replica_code = 35;
        replica_trials = 0;
        clear_log();
        @(negedge clk);
        recal = 1'b1;
        @(posedge clk);
        #1;
        marked = edge_count;
        @(negedge clk);
        recal = 1'b0;
        pgm = 1'b1;
        addr = 4'd11;
        pcol = 3'd1;
        program_early = 1'b0;
        while (edge_count < marked + 12) begin
            @(negedge clk);
            if (busy || wwl || pre_off || psel != 0)
                program_early = 1'b1;
        end
        check(!program_early && ready && code == 35 && replica_trials == 6,
              $sformatf("program raised during a recalibration ignored: ready %0b, %0d trials",
                        ready, replica_trials));
        pgm = 1'b0;
        @(posedge clk);

        // Recalibration into cal_fail and back out of it
        read_row(8, 1'b0, got, bus, timing_ok);
        check(got == pattern_byte(8, 1'b0) && got != 0, "byte before the failing recalibration");
        replica_code = 15;
        clear_log();
        pulse_recal(1, marked);
        wait_recal(cycles);
        #1;
        check(ready && cal_fail && code == 15 && dout == 0 && cycles == 7,
              $sformatf("recalibration into cal_fail: code %0d, cal_fail %0b, dout %h, %0d cycles",
                        code, cal_fail, dout, cycles));
        read_row(8, 1'b0, got, bus, timing_ok);
        check(!timing_ok && got == 0 && row == 0, "reads blocked after the failing recalibration");
        replica_code = 35;
        clear_log();
        pulse_recal(1, marked);
        wait_recal(cycles);
        #1;
        check(ready && !cal_fail && code == 35 && cycles == 7,
              $sformatf("recalibration clears cal_fail: code %0d, cal_fail %0b, %0d cycles", code, cal_fail, cycles));
        read_row(8, 1'b0, got, bus, timing_ok);
        check(timing_ok && got == pattern_byte(8, 1'b0), "reads resume after cal_fail is cleared");

        // Recal rising during a program pulse
        replica_trials = 0;
        clear_log();
        fork
            program_fuse(12, 3, 5);
            begin
                repeat (3) @(posedge clk);
                pulse_recal(1, marked);
            end
        join
        wait_recal(cycles);
        check(busy_off > 0 && rep_on == busy_off + 1 && rden_on == rep_on && replica_trials == 6,
              $sformatf("recal during a program: busy falls at %0d, trials from %0d, %0d trials",
                        busy_off, rep_on, replica_trials));
        check(rden_on >= psel_off + 2 && rden_on >= pre_off_off + 1,
              $sformatf("RDEN low for a cycle after PSEL falls: psel off %0d, PRE on %0d, rden %0d",
                        psel_off, pre_off_off, rden_on));

        // One-cycle recal during a margin read
        replica_trials = 0;
        clear_log();
        @(negedge clk);
        rd = 1'b1;
        addr = 4'd5;
        margin = 1'b1;
        @(posedge clk);
        #1;
        marked = edge_count;
        @(negedge clk);
        rd = 1'b0;
        margin = 1'b0;
        recal = 1'b1;
        @(negedge clk);
        recal = 1'b0;
        wait_recal(cycles);
        check(rep_on == marked + 2 && replica_trials == 6 && cycles == 7 && ready,
              $sformatf("recal during a margin read kept and taken at edge k+%0d, %0d trials",
                        rep_on - marked, replica_trials));

        // Recal at the same edge as a read: the read goes first, the recalibration at the next edge
        replica_trials = 0;
        clear_log();
        @(negedge clk);
        rd = 1'b1;
        addr = 4'd7;
        recal = 1'b1;
        @(posedge clk);
        #1;
        marked = edge_count;
        check(!rep && rden && row == (16'd1 << 7) && ready,
              $sformatf("read ahead of a recal: rep %0b row %h ready %0b", rep, row, ready));
        @(negedge clk);
        recal = 1'b0;
        rd = 1'b0;
        @(posedge clk);
        #1;
        check(rep && !ready && row == 0 && dout == pattern_byte(7, 1'b0),
              $sformatf("the recalibration follows the read: rep %0b ready %0b dout %h", rep, ready, dout));
        wait_recal(cycles);
        check(cycles == 7 && replica_trials == 6,
              $sformatf("recalibration after the read: ready after %0d cycles, %0d trials", cycles, replica_trials));
        @(posedge clk);

        // Recal at the same edge as a program: the program goes first
        replica_trials = 0;
        clear_log();
        fork
            program_fuse(10, 4, 4);
            begin
                @(negedge clk);
                recal = 1'b1;
                @(negedge clk);
                recal = 1'b0;
            end
        join
        wait_recal(cycles);
        check(busy_on > 0 && psel_on > 0 && rep_on == busy_off + 1 && replica_trials == 6 && cycles == 7,
              $sformatf("program ahead of a recal: busy %0d to %0d, trials from %0d, %0d trials",
                        busy_on, busy_off, rep_on, replica_trials));

        // Recal held high for 20 cycles
        repeat (3) @(posedge clk);
        replica_trials = 0;
        pulse_recal(20, marked);
        repeat (10) @(posedge clk);
        #1;
        check(replica_trials == 6 && ready && !rep,
              $sformatf("recal held for 20 cycles: %0d trials", replica_trials));

        // Reset with a recal pending
        replica_trials = 0;
        fork
            begin
                @(negedge clk);
                addr = 4'd13;
                pcol = 3'd5;
                pgm = 1'b1;
            end
            begin
                repeat (3) @(posedge clk);
                pulse_recal(1, marked);
            end
        join
        repeat (2) @(posedge clk);
        #20;
        check(dut.recal_pending && busy, "recal pending during a program");
        rst_n = 1'b0;
        pgm = 1'b0;
        #100;
        check(!dut.recal_pending, "reset clears the pending recal");
        rst_n = 1'b1;
        repeat (25) @(posedge clk);
        #1;
        check(ready && replica_trials == 6 && !rep,
              $sformatf("only the reset's calibration after reset with a recal pending: %0d trials",
                        replica_trials));

        // Standby
        repeat (3) @(posedge clk);
        #1;
        check(!rden && !wwl && !pre_off && psel == 0 && row == 0 && cb == 0 && !busy, "standby: everything off");

        check(reset_unknowns == 0, $sformatf("no unknown output at any edge (%0d seen)", reset_unknowns));
        check(bad_onehot == 0, $sformatf("row one-hot when used (%0d bad)", bad_onehot));
        check(extend_while_high == 0, $sformatf("extend moves only while the clock is low (%0d moves)",
                                                extend_while_high));
        check(extend_hold_errors == 0, $sformatf("every extended edge holds the read (%0d errors)",
                                                 extend_hold_errors));
        check(red_fail_edges == 0, $sformatf("red_fail held low at 16 rows (%0d edges high)",
                                             red_fail_edges));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
