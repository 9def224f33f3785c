// hf_ctrl testbench at 64 rows

`timescale 1ns/1ps

module tb_hf_ctrl64;

    localparam int ROWS = 64;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        rd = 1'b0;
    logic [6:0]  addr = 7'd0;
    logic        margin = 1'b0;
    logic        pgm = 1'b0;
    logic [2:0]  pcol = 3'd0;
    logic        recal = 1'b0;
    logic [7:0]  q = 8'd0;
    logic        q_rep = 1'b0;
    `include "hf_ctrl_dut.svh"

    localparam int SPARE_FIRST = 64;
    localparam int SPARE_SECOND = 65;
    localparam int RECORD_FIRST = 66;
    localparam int RECORD_SECOND = 67;

    // Clock, 10 MHz
    always #50 clk = ~clk;

    // Behavioural array of 68 rows, one bit a fuse ('1' programmed)
    // The replica reads '1' from replica_code up, unless it is shorted or open.
    logic [7:0] fuses [0:67];
    integer     replica_code = 35;
    bit         replica_short = 1'b0;
    bit         replica_open = 1'b0;
    integer     unselected_reads = 0;

    // Array row of a local row in a segment
    function automatic int cell_row(input int segment, input int local_row);
        return (local_row == 16) ? 64 + segment : 16 * segment + local_row;
    endfunction

    // Local row select and read switch of an array row
    function automatic logic [16:0] row_of(input int r);
        return (r >= 64) ? 17'd1 << 16 : 17'd1 << (r % 16);
    endfunction

    function automatic logic [3:0] rden_of(input int r);
        return 4'd1 << ((r >= 64) ? r - 64 : r / 16);
    endfunction

    function automatic logic [31:0] psel_of(input int r, input int c);
        return 32'd1 << (8 * ((r >= 64) ? r - 64 : r / 16) + c);
    endfunction

    // Update the latches after T2 of each read cycle
    always @(posedge clk) begin
        #40;
        if (rden != 0 && rep) begin
            if (replica_short)
                q_rep = 1'b0;
            else if (replica_open)
                q_rep = (cb != 0);
            else
                q_rep = (cb >= replica_code);
        end else if (rden != 0) begin
            if ($onehot(rden) && $onehot(row)) begin
                q = 8'd0;
                for (int s = 0; s < 4; s++)
                    for (int k = 0; k < 17; k++)
                        if (rden[s] && row[k])
                            q = fuses[cell_row(s, k)];
            end else begin
                q = 8'bx;
                unselected_reads++;
            end
        end
    end

    // Blow the fuse under the program word line and the program select
    always @(posedge clk) begin
        #2;
        if (wwl && pre_off && psel != 0)
            for (int s = 0; s < 4; s++)
                for (int k = 0; k < 17; k++)
                    for (int c = 0; c < 8; c++)
                        if (row[k] && psel[8 * s + c])
                            fuses[cell_row(s, k)][c] = 1'b1;
    end

    // Check bookkeeping
    `include "tb_check.svh"

    // Watch every output for unknown values, and the selects for one-hot use
    integer unknown_edges = 0;
    integer bad_selects = 0;
    always @(negedge clk) begin
        if ((^{dout, ready, cal_fail, busy, code, row, rep, rden, wwl, pre_off, extend, psel, cb,
               red_fail}) === 1'bx)
            unknown_edges++;
        if (rden != 0 && !$onehot(rden))
            bad_selects++;
        if (rden != 0 && !rep && !$onehot(row))
            bad_selects++;
        if (wwl && (!$onehot(row) || rden != 0))
            bad_selects++;
        if (psel != 0 && !$onehot(psel))
            bad_selects++;
    end

    // Log the record reads: the edge of each, its segment, code and flags
    integer edge_count = 0;
    integer record_reads = 0;
    integer record_edge [0:7];
    logic [3:0] record_rden [0:7];
    logic [5:0] record_cb [0:7];
    bit     record_flags_ok = 1'b1;
    always @(posedge clk) begin
        edge_count++;
        #1;
        if (rden != 0 && !rep && row == (17'd1 << 16) && (rden == 4'b0100 || rden == 4'b1000)
                && (dut.state.name() == "LOAD_FIRST" || dut.state.name() == "LOAD_SECOND")) begin
            if (record_reads < 8) begin
                record_edge[record_reads] = edge_count;
                record_rden[record_reads] = rden;
                record_cb[record_reads] = cb;
            end
            record_reads++;
            if (extend || cb != code)
                record_flags_ok = 1'b0;
        end
    end

    // Watch the read switch during the replica trials
    integer trial_edges = 0;
    integer trial_rden_errors = 0;
    always @(negedge clk) begin
        if (rep) begin
            trial_edges++;
            if (rden != 4'b0001 || row != 0)
                trial_rden_errors++;
        end
    end

    // Form a record: valid bit, even parity in bit 6, row in bits 5 to 0
    function automatic logic [7:0] record(input int r);
        logic [6:0] body;
        body = {1'b1, 6'(r)};
        return {body[6], ^body, body[5:0]};
    endfunction

    // Fill the data rows with a pattern that tells every row apart, the rest blank
    task automatic load_array(input logic [7:0] first, input logic [7:0] second);
        for (int r = 0; r < 64; r++)
            fuses[r] = 8'(r * 37 + 11);
        fuses[SPARE_FIRST] = 8'hA5;
        fuses[SPARE_SECOND] = 8'h3C;
        fuses[RECORD_FIRST] = first;
        fuses[RECORD_SECOND] = second;
    endtask

    // Count the edges until ready rises, giving up after 40
    task automatic wait_ready(output integer cycles);
        cycles = 0;
        while (!ready && cycles < 40) begin
            @(posedge clk);
            #2;
            cycles++;
        end
    endtask

    // Reset, release between edges and count the edges up to ready
    // The edge that raises ready is counted, so ready at R10 gives 11.
    integer release_edge;
    task automatic power_up(output integer cycles);
        rst_n = 1'b0;
        rd = 1'b0;
        pgm = 1'b0;
        recal = 1'b0;
        margin = 1'b0;
        q_rep = 1'b0;
        repeat (3) @(posedge clk);
        #20;
        rst_n = 1'b1;
        record_reads = 0;
        record_flags_ok = 1'b1;
        release_edge = edge_count;
        wait_ready(cycles);
        @(negedge clk);
    endtask

    // Read one address and return the byte with the selects seen at the request edge
    logic [16:0] seen_row;
    logic [3:0]  seen_rden;
    logic [5:0]  seen_cb;
    task automatic read_address(input int a, input bit use_margin, output logic [7:0] value);
        @(negedge clk);
        rd = 1'b1;
        addr = 7'(a);
        margin = use_margin;
        @(posedge clk);
        #2;
        seen_row = row;
        seen_rden = rden;
        seen_cb = cb;
        @(negedge clk);
        rd = 1'b0;
        margin = 1'b0;
        if (use_margin)
            @(negedge clk);
        @(posedge clk);
        #2;
        value = dout;
    endtask

    // Pulse fuse (a, c) for a few cycles, log where the select landed and wait for busy to fall
    integer busy_edges;
    integer pulse_rden;
    logic [16:0] pulse_row;
    logic [31:0] pulse_psel;
    task automatic program_fuse(input int a, input int c);
        busy_edges = 0;
        pulse_rden = 0;
        pulse_row = 17'd0;
        pulse_psel = 32'd0;
        @(negedge clk);
        addr = 7'(a);
        pcol = 3'(c);
        pgm = 1'b1;
        repeat (6) begin
            @(posedge clk);
            #2;
            if (psel != 0) begin
                pulse_row = row;
                pulse_psel = psel;
            end
            if (busy)
                busy_edges++;
        end
        @(negedge clk);
        pgm = 1'b0;
        while (busy) begin
            @(posedge clk);
            #2;
            if (busy)
                busy_edges++;
            if (rden != 0 && (wwl || pre_off || psel != 0))
                pulse_rden++;
            @(negedge clk);
        end
    endtask

    // Stop a run that hangs, counting it as one failure
    initial begin
        #2ms;
        $display("FAIL  the testbench did not finish in 2 ms");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

    integer     cycles;
    integer     errors;
    integer     marked;
    integer     data_busy_edges;
    logic [7:0] value;
    logic [7:0] kept;

    initial begin
        // Blank map
        load_array(8'h00, 8'h00);
        power_up(cycles);
        check(ready && cycles <= 16 && cycles == 11,
              $sformatf("blank map: ready at edge R%0d after release (%0d edges)", cycles - 1, cycles));
        check(record_reads == 2 && record_edge[0] == release_edge + 9 && record_edge[1] == release_edge + 10,
              $sformatf("blank map: %0d record reads, at R%0d and R%0d", record_reads,
                        record_edge[0] - release_edge - 1, record_edge[1] - release_edge - 1));
        check(record_rden[0] == 4'b0100 && record_rden[1] == 4'b1000 && record_cb[0] == 35 &&
              record_cb[1] == 35 && record_flags_ok,
              $sformatf("record reads in segments %b then %b at code %0d and %0d, normal mode",
                        record_rden[0], record_rden[1], record_cb[0], record_cb[1]));
        check(!red_fail && !busy && code == 35 && dout == 0 && rden == 0 && row == 0 && cb == 0,
              $sformatf("blank map: red_fail %b, dout %h kept at 0, idle after the load", red_fail, dout));
        errors = 0;
        for (int r = 0; r < 68; r++) begin
            read_address(r, 1'b0, value);
            if (value !== fuses[r] || seen_row != row_of(r) || seen_rden != rden_of(r))
                errors++;
        end
        check(errors == 0, $sformatf("blank map: every row read from its own cells (%0d wrong)", errors));

        // Calibration in segment 0
        check(trial_edges == 6 && trial_rden_errors == 0,
              $sformatf("trials in segment 0: %0d trial cycles, %0d with another rden or a row",
                        trial_edges, trial_rden_errors));

        // Valid map, one record in each slot
        load_array(record(40), record(5));
        power_up(cycles);
        check(ready && cycles == 11 && !red_fail,
              $sformatf("valid map: ready after %0d edges, red_fail %b", cycles, red_fail));
        read_address(40, 1'b0, value);
        check(value === 8'hA5 && seen_row == row_of(SPARE_FIRST) && seen_rden == 4'b0001,
              $sformatf("valid map: row 40 reads spare 64 (%h, row %h, rden %b)", value, seen_row, seen_rden));
        read_address(5, 1'b0, value);
        check(value === 8'h3C && seen_row == row_of(SPARE_SECOND) && seen_rden == 4'b0010,
              $sformatf("valid map: row 5 reads spare 65 (%h, row %h, rden %b)", value, seen_row, seen_rden));
        errors = 0;
        for (int r = 0; r < 68; r++) begin
            if (r == 40 || r == 5)
                continue;
            read_address(r, 1'b0, value);
            if (value !== fuses[r] || seen_row != row_of(r) || seen_rden != rden_of(r))
                errors++;
        end
        check(errors == 0, $sformatf("valid map: every other row, both spares and both records direct (%0d wrong)",
                                     errors));
        read_address(40, 1'b1, value);
        check(value === 8'hA5 && seen_row == row_of(SPARE_FIRST) && seen_cb == 23,
              $sformatf("valid map: margin read of row 40 from spare 64 (%h at code %0d)", value, seen_cb));

        // Bad parity in record 0
        load_array(record(40) ^ 8'h40, record(5));
        power_up(cycles);
        check(ready && cycles == 11 && red_fail,
              $sformatf("bad parity: red_fail %b, ready after %0d edges", red_fail, cycles));
        read_address(40, 1'b0, value);
        check(value === fuses[40] && seen_row == row_of(40) && seen_rden == rden_of(40),
              $sformatf("bad parity: record 0 ignored, row 40 reads its own cells (%h)", value));
        read_address(5, 1'b0, value);
        check(value === 8'h3C && seen_row == row_of(SPARE_SECOND),
              $sformatf("bad parity: record 1 still applied (%h)", value));

        // Lone valid bit in record 1
        load_array(8'h00, 8'h80);
        power_up(cycles);
        check(ready && red_fail, $sformatf("lone valid bit 1000_0000: red_fail %b", red_fail));
        read_address(0, 1'b0, value);
        check(value === fuses[0] && seen_row == row_of(0) && seen_rden == 4'b0001,
              $sformatf("lone valid bit: row 0 not mapped (%h, row %h)", value, seen_row));

        // Two records naming one row
        load_array(record(17), record(17));
        power_up(cycles);
        read_address(17, 1'b0, value);
        check(!red_fail && value === 8'hA5 && seen_row == row_of(SPARE_FIRST) && seen_rden == 4'b0001,
              $sformatf("two records for row 17: record 0 applies (%h, rden %b)", value, seen_rden));

        // Repaired row read and programmed
        load_array(record(40), 8'h00);
        fuses[SPARE_FIRST] = 8'h00;
        power_up(cycles);
        kept = fuses[40];
        record_reads = 0;
        program_fuse(40, 6);
        check(pulse_row == row_of(SPARE_FIRST) && pulse_psel == psel_of(SPARE_FIRST, 6) &&
              fuses[SPARE_FIRST] == 8'h40 && fuses[40] == kept,
              $sformatf("pulse of row 40 lands in spare 64: row %h psel %h, spare %h, row 40 %h", pulse_row,
                        pulse_psel, fuses[SPARE_FIRST], fuses[40]));
        data_busy_edges = busy_edges;
        check(record_reads == 0, $sformatf("pulse of a data row: busy for %0d edges, %0d record reads",
                                           busy_edges, record_reads));
        read_address(40, 1'b0, value);
        check(value === 8'h40, $sformatf("repaired row reads its pulsed bit from the spare (%h)", value));
        program_fuse(SPARE_FIRST, 1);
        check(pulse_row == row_of(SPARE_FIRST) && pulse_psel == psel_of(SPARE_FIRST, 1) &&
              fuses[SPARE_FIRST] == 8'h42,
              $sformatf("spare 64 programmed directly: psel %h, spare %h", pulse_psel, fuses[SPARE_FIRST]));

        // Pulse into a record row, followed by the reload
        load_array(8'h00, 8'h00);
        power_up(cycles);
        fuses[RECORD_SECOND] = record(9) & 8'h7F;
        record_reads = 0;
        program_fuse(RECORD_SECOND, 3);
        check(pulse_row == row_of(RECORD_SECOND) && pulse_psel == psel_of(RECORD_SECOND, 3),
              $sformatf("pulse into record 1: row %h psel %h", pulse_row, pulse_psel));
        check(busy_edges == data_busy_edges + 2 && record_reads == 2 && pulse_rden == 0,
              $sformatf("record pulse: busy for %0d edges against %0d, %0d record reads while busy",
                        busy_edges, data_busy_edges, record_reads));
        read_address(9, 1'b0, value);
        check(value === fuses[9] && seen_row == row_of(9),
              $sformatf("record 1 without its valid bit leaves row 9 direct (%h)", value));
        program_fuse(RECORD_SECOND, 7);
        read_address(RECORD_SECOND, 1'b1, value);
        check(value === record(9) && !red_fail,
              $sformatf("record 1 after its valid bit: %h at margin, red_fail %b", value, red_fail));
        read_address(9, 1'b0, value);
        check(value === fuses[SPARE_SECOND] && seen_row == row_of(SPARE_SECOND) && seen_rden == 4'b0010,
              $sformatf("repair takes effect at once: row 9 reads spare 65 (%h, rden %b)", value, seen_rden));

        // Reset during the load
        load_array(record(40), record(5));
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #20;
        rst_n = 1'b1;
        while (dut.state.name() != "LOAD_SECOND") begin
            @(posedge clk);
            #20;
        end
        fuses[RECORD_FIRST] = record(22);
        rst_n = 1'b0;
        #1;
        check(!ready && !busy && rden == 0 && row == 0 && cb == 0 && !red_fail && !dut.map_valid,
              "reset in the load clears the selects and the map at once");
        #100;
        record_reads = 0;
        rst_n = 1'b1;
        wait_ready(cycles);
        check(cycles == 11 && record_reads == 2,
              $sformatf("load after a reset in the load: ready after %0d edges, %0d record reads", cycles,
                        record_reads));
        read_address(22, 1'b0, value);
        check(value === 8'hA5, $sformatf("map from the new load: row 22 reads spare 64 (%h)", value));
        read_address(40, 1'b0, value);
        check(value === fuses[40], $sformatf("map from the new load: row 40 direct (%h)", value));

        // Recalibration reloading the map
        load_array(record(40), 8'h00);
        power_up(cycles);
        fuses[RECORD_FIRST] = record(12);
        fuses[RECORD_SECOND] = 8'h80;
        replica_code = 41;
        record_reads = 0;
        @(negedge clk);
        recal = 1'b1;
        @(posedge clk);
        #2;
        marked = edge_count;
        @(negedge clk);
        recal = 1'b0;
        while (!ready && edge_count < marked + 20) begin
            @(posedge clk);
            #2;
        end
        check(ready && code == 41 && record_reads == 2 && record_cb[0] == 41 && edge_count == marked + 8,
              $sformatf("recalibration reloads the map: code %0d, %0d record reads at code %0d, ready at k+%0d",
                        code, record_reads, record_cb[0], edge_count - marked));
        check(red_fail, $sformatf("recalibration takes the new red_fail (%b)", red_fail));
        read_address(12, 1'b0, value);
        check(value === 8'hA5, $sformatf("after recalibration row 12 reads spare 64 (%h)", value));
        read_address(40, 1'b0, value);
        check(value === fuses[40], $sformatf("after recalibration row 40 is direct again (%h)", value));

        // A failed calibration skips the load
        replica_short = 1'b1;
        fuses[RECORD_FIRST] = record(50);
        record_reads = 0;
        @(negedge clk);
        recal = 1'b1;
        @(negedge clk);
        recal = 1'b0;
        while (!ready) begin
            @(posedge clk);
            #2;
        end
        check(cal_fail && record_reads == 0 && red_fail && dut.map_row[0] == 12,
              $sformatf("cal_fail skips the load: %0d record reads, map and red_fail kept", record_reads));
        replica_short = 1'b0;
        power_up(cycles);
        replica_short = 1'b1;
        power_up(cycles);
        check(cal_fail && cycles == 9 && record_reads == 0 && !dut.map_valid,
              $sformatf("cal_fail at power-up: ready after %0d edges, %0d record reads", cycles, record_reads));
        replica_short = 1'b0;

        // Burst across every segment boundary and through both records
        load_array(record(16), 8'h00);
        power_up(cycles);
        errors = 0;
        @(negedge clk);
        rd = 1'b1;
        begin : burst
            int plan [10];
            int target;
            logic [7:0] want [10];
            plan = '{15, 16, 31, 32, 47, 48, 63, 66, 67, 0};
            for (int i = 0; i < 10; i++)
                want[i] = (plan[i] == 16) ? fuses[SPARE_FIRST] : fuses[plan[i]];
            for (int i = 0; i <= 10; i++) begin
                addr = (i < 10) ? 7'(plan[i]) : 7'd0;
                rd = (i < 10);
                @(posedge clk);
                #2;
                if (i < 10) begin
                    target = (plan[i] == 16) ? SPARE_FIRST : plan[i];
                    if (rden != rden_of(target) || row != row_of(target) || busy)
                        errors++;
                end
                if (i > 0 && dout !== want[i - 1])
                    errors++;
                @(negedge clk);
            end
        end
        rd = 1'b0;
        check(errors == 0 && unselected_reads == 0,
              $sformatf("burst across segments, a repaired row and both records: %0d errors", errors));

        // Addresses above row 67 start nothing
        errors = 0;
        @(negedge clk);
        rd = 1'b1;
        addr = 7'd68;
        repeat (2) begin
            @(posedge clk);
            #2;
            if (rden != 0 || row != 0 || busy)
                errors++;
        end
        rd = 1'b0;
        pgm = 1'b1;
        addr = 7'd127;
        repeat (4) begin
            @(posedge clk);
            #2;
            if (wwl || psel != 0 || busy)
                errors++;
        end
        pgm = 1'b0;
        check(errors == 0, $sformatf("addresses 68 to 127 ignored (%0d edges with a select)", errors));

        check(unknown_edges == 0, $sformatf("no unknown output at any edge (%0d seen)", unknown_edges));
        check(bad_selects == 0 && unselected_reads == 0,
              $sformatf("one segment and one row at a time (%0d bad edges, %0d bad reads)", bad_selects,
                        unselected_reads));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
