// hf_ctrl testbench

`timescale 1ns/1ps

module tb_hf_ctrl;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        rd = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic        margin = 1'b0;
    logic        pgm = 1'b0;
    logic [2:0]  pcol = 3'd0;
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
    integer passed = 0;
    integer failed = 0;
    integer reset_unknowns = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("PASS  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    // Watch every output for unknown values at each edge
    always @(negedge clk) begin
        if ((^{dout, ready, cal_fail, busy, code, row, rep, rden, wwl,
                pre_off, psel, cb}) === 1'bx)
            reset_unknowns++;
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

    // Read one row and return the byte seen at the second edge
    task automatic read_row(input int r, input bit use_margin, output logic [7:0] byte_out,
                            output logic [5:0] bus, output bit timing_ok);
        @(negedge clk);
        rd = 1'b1;
        addr = r[3:0];
        margin = use_margin;
        @(posedge clk);
        #1;
        bus = cb;
        timing_ok = rden && row == (16'd1 << r) && !rep;
        rd = 1'b0;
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

    logic [7:0] got;
    logic [5:0] bus;
    bit         timing_ok;
    integer     errors;
    integer     blocked;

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
        check(bus == 23 && got[3] == 1'b0, $sformatf("margin read: cb %0d, weak fuse reads %0b", bus, got[3]));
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

        // Standby
        repeat (3) @(posedge clk);
        #1;
        check(!rden && !wwl && !pre_off && psel == 0 && row == 0 && cb == 0 && !busy, "standby: everything off");

        check(reset_unknowns == 0, $sformatf("no unknown output at any edge (%0d seen)", reset_unknowns));
        check(bad_onehot == 0, $sformatf("row one-hot when used (%0d bad)", bad_onehot));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
