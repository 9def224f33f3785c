// hayfuse controller

`timescale 1ns/1ps

module hf_ctrl #(
    parameter  int ROWS       = 16,
    localparam bit REPAIR     = (ROWS == 64),
    localparam int SEGMENTS   = REPAIR ? 4 : 1,
    localparam int ADDR_BITS  = REPAIR ? 7 : 4,
    localparam int LOCAL_ROWS = REPAIR ? 17 : 16,
    localparam int SELECTS    = 8 * SEGMENTS
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rd,
    input  logic [ADDR_BITS-1:0] addr,
    input  logic       margin,
    input  logic       pgm,
    input  logic [2:0] pcol,
    input  logic       recal,
    input  logic [7:0] q,
    input  logic       q_rep,
    output logic [7:0] dout,
    output logic       ready,
    output logic       cal_fail,
    output logic       busy,
    output logic [5:0] code,
    output logic [LOCAL_ROWS-1:0] row,
    output logic       rep,
    output logic [SEGMENTS-1:0] rden,
    output logic       wwl,
    output logic       pre_off,
    output logic       extend,
    output logic [SELECTS-1:0] psel,
    output logic [5:0] cb,
    output logic       red_fail
);

    if (ROWS != 16 && ROWS != 64) begin : rows_check
        $error("hf_ctrl: ROWS must be 16 or 64");
    end

    // Redundancy rows of hayfuse64
    localparam logic [6:0] SPARE_FIRST  = 7'd64;
    localparam logic [6:0] SPARE_SECOND = 7'd65;
    localparam logic [6:0] RECORD_FIRST = 7'd66;
    localparam logic [6:0] LAST_ROW     = 7'd67;

    typedef enum logic [3:0] {
        WAIT_RESET,
        CALIBRATE,
        IDLE,
        MARGIN_HOLD,
        PGM_RDEN_OFF,
        PGM_WWL_ON,
        PGM_PRE_OFF,
        PGM_PSEL_ON,
        PGM_PSEL_OFF,
        PGM_PRE_ON,
        PGM_WWL_OFF,
        PGM_RECOVER,
        LOAD_FIRST,
        LOAD_SECOND
    } state_t;

    state_t      state;
    logic [1:0]  release_sync;
    logic [5:0]  trial_bit;
    logic [5:0]  low_code;
    logic [5:0]  margin_code;
    logic        data_read;
    logic [6:0]  pgm_row;
    logic [2:0]  pgm_col;
    logic [7:0]  first_record;
    logic [1:0]  map_valid;
    logic [1:0][5:0] map_row;
    logic        recal_last;
    logic        pgm_last;
    logic        recal_pending;

    logic [5:0]  next_low;
    logic [6:0]  found;
    logic [7:0]  twice_found;
    logic        found_bad;
    logic        recal_request;
    logic        idle_free;
    logic        accept_read;
    logic        accept_pgm;
    logic        accept_recal;
    logic        address_valid;
    logic [6:0]  target;
    logic        pgm_record;

    // Decode a physical row
    // At 64 rows, rows 0 to 63 sit at local rows 0 to 15 of segments 0 to 3, and rows 64
    // to 67 at local row 16 of segments 0 to 3.
    function automatic logic [LOCAL_ROWS-1:0] row_select(input logic [6:0] physical);
        if (REPAIR && physical[6])
            return LOCAL_ROWS'(1) << 16;
        return LOCAL_ROWS'(1) << physical[3:0];
    endfunction

    function automatic logic [1:0] segment_of(input logic [6:0] physical);
        if (!REPAIR)
            return 2'd0;
        return physical[6] ? physical[1:0] : physical[5:4];
    endfunction

    function automatic logic [SEGMENTS-1:0] segment_select(input logic [6:0] physical);
        return SEGMENTS'(1) << segment_of(physical);
    endfunction

    // Check a repair record: bit 7 valid, bit 6 even parity over bits 7 to 0
    function automatic bit record_good(input logic [7:0] record);
        return record[7] && !(^record);
    endfunction

    function automatic bit record_bad(input logic [7:0] record);
        return record[7] && (^record);
    endfunction

    // Send a data row through the repair map, record 0 first
    function automatic logic [6:0] mapped_row(input logic [6:0] address, input logic [1:0] valid,
                                              input logic [1:0][5:0] replaced);
        if (REPAIR && !address[6]) begin
            if (valid[0] && replaced[0] == address[5:0])
                return SPARE_FIRST;
            if (valid[1] && replaced[1] == address[5:0])
                return SPARE_SECOND;
        end
        return address;
    endfunction

    assign target        = mapped_row(7'(addr), map_valid, map_row);
    assign address_valid = !REPAIR || (7'(addr) <= LAST_ROW);
    assign pgm_record    = REPAIR && (pgm_row >= RECORD_FIRST);

    // Take one search step and form the final code
    assign next_low    = q_rep ? low_code : (low_code | trial_bit);
    assign found       = {1'b0, next_low} + 7'd1;
    assign twice_found = {found, 1'b0};
    assign found_bad   = found[6] || (found < 7'd16);

    // Qualify requests, a program or read ahead of a recalibration
    // A program starts only at the edge where pgm is first seen high, so that its pulse is
    // applied whole or not at all. A pgm that rose while the controller was busy or not ready
    // is ignored until it falls.
    assign recal_request = recal_pending || (recal && !recal_last);
    assign idle_free     = (state == IDLE) && !busy;
    assign accept_pgm    = idle_free && ready && !cal_fail && pgm && !pgm_last && address_valid;
    assign accept_read   = idle_free && ready && !cal_fail && !pgm && rd && address_valid;
    assign accept_recal  = idle_free && recal_request && !accept_pgm && !accept_read;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= WAIT_RESET;
            release_sync  <= 2'b00;
            trial_bit     <= 6'd0;
            low_code      <= 6'd0;
            margin_code   <= 6'd0;
            data_read     <= 1'b0;
            pgm_row       <= 7'd0;
            pgm_col       <= 3'd0;
            first_record  <= 8'd0;
            map_valid     <= 2'b00;
            map_row       <= '0;
            // A recal held high through reset is no new request, since reset calibrates anyway
            recal_last    <= 1'b1;
            // Likewise a pgm held high through reset starts no program
            pgm_last      <= 1'b1;
            recal_pending <= 1'b0;
            dout          <= 8'd0;
            ready         <= 1'b0;
            cal_fail      <= 1'b0;
            busy          <= 1'b0;
            code          <= 6'd0;
            row           <= '0;
            rep           <= 1'b0;
            rden          <= '0;
            wwl           <= 1'b0;
            pre_off       <= 1'b0;
            psel          <= '0;
            cb            <= 6'd0;
            red_fail      <= 1'b0;
        end else begin
            // Synchronise the reset release
            release_sync <= {release_sync[0], 1'b1};

            // Keep a rising recal until an idle edge takes it
            recal_last    <= recal;
            pgm_last      <= pgm;
            recal_pending <= recal_request && !accept_recal;

            // Capture the byte of the read that ends here
            if (data_read)
                dout <= q;
            data_read <= 1'b0;

            case (state)
                WAIT_RESET: begin
                    // Start the first replica trial at mid code
                    if (release_sync[1]) begin
                        state     <= CALIBRATE;
                        trial_bit <= 6'b100000;
                        low_code  <= 6'd0;
                        rep       <= 1'b1;
                        rden      <= SEGMENTS'(1);
                        cb        <= 6'b100000;
                    end
                end

                CALIBRATE: begin
                    low_code <= next_low;
                    if (trial_bit != 6'b000001) begin
                        trial_bit <= trial_bit >> 1;
                        cb        <= next_low | (trial_bit >> 1);
                    end else begin
                        // Saturate code 64 (no trial read '1') at 63, with cal_fail raised
                        state       <= IDLE;
                        trial_bit   <= 6'd0;
                        rep         <= 1'b0;
                        rden        <= '0;
                        cb          <= 6'd0;
                        ready       <= 1'b1;
                        cal_fail    <= found_bad;
                        code        <= found[6] ? 6'd63 : found[5:0];
                        margin_code <= 6'(twice_found / 8'd3);
                        // Clear the last byte when a recalibration fails, as reset does
                        if (found_bad)
                            dout <= 8'd0;

                        // Read record 0 at the new code, keeping ready low until both are in
                        if (REPAIR && !found_bad) begin
                            state <= LOAD_FIRST;
                            ready <= 1'b0;
                            row   <= row_select(RECORD_FIRST);
                            rden  <= segment_select(RECORD_FIRST);
                            cb    <= found[5:0];
                        end
                    end
                end

                IDLE: begin
                    row  <= '0;
                    rden <= '0;
                    cb   <= 6'd0;
                    if (accept_pgm) begin
                        state   <= PGM_RDEN_OFF;
                        busy    <= 1'b1;
                        pgm_row <= target;
                        pgm_col <= pcol;
                    end else if (accept_recal) begin
                        // Rerun the trials, keeping the old code on its output until the end
                        state     <= CALIBRATE;
                        trial_bit <= 6'b100000;
                        low_code  <= 6'd0;
                        ready     <= 1'b0;
                        cal_fail  <= 1'b0;
                        rep       <= 1'b1;
                        rden      <= SEGMENTS'(1);
                        cb        <= 6'b100000;
                    end else if (accept_read) begin
                        // A change of segment inside a burst costs no cycle here. row and rden
                        // go from one one-hot value straight to the next at this edge, with cb
                        // still on, and their bits may skew by a flop's clock-to-output. hf_top
                        // must therefore order the swap itself, new RDEN up before old RDEN down,
                        // inside its PRE window.
                        row  <= row_select(target);
                        rden <= segment_select(target);
                        cb   <= margin ? margin_code : code;
                        if (margin) begin
                            state <= MARGIN_HOLD;
                            busy  <= 1'b1;
                        end else begin
                            data_read <= 1'b1;
                        end
                    end
                end

                // Hold row, rden and cb over the edge, so the margin read evaluates a second cycle
                MARGIN_HOLD: begin
                    state     <= IDLE;
                    busy      <= 1'b0;
                    data_read <= 1'b1;
                end

                PGM_RDEN_OFF: begin
                    state <= PGM_WWL_ON;
                    row   <= row_select(pgm_row);
                    wwl   <= 1'b1;
                end

                PGM_WWL_ON: begin
                    if (pgm) begin
                        state   <= PGM_PRE_OFF;
                        pre_off <= 1'b1;
                    end else begin
                        state <= PGM_WWL_OFF;
                        row   <= '0;
                        wwl   <= 1'b0;
                    end
                end

                PGM_PRE_OFF: begin
                    if (pgm) begin
                        state <= PGM_PSEL_ON;
                        psel  <= SELECTS'(1) << {segment_of(pgm_row), pgm_col};
                    end else begin
                        state   <= PGM_PRE_ON;
                        pre_off <= 1'b0;
                    end
                end

                PGM_PSEL_ON: begin
                    if (!pgm) begin
                        state <= PGM_PSEL_OFF;
                        psel  <= '0;
                    end
                end

                PGM_PSEL_OFF: begin
                    state   <= PGM_PRE_ON;
                    pre_off <= 1'b0;
                end

                PGM_PRE_ON: begin
                    state <= PGM_WWL_OFF;
                    row   <= '0;
                    wwl   <= 1'b0;
                end

                PGM_WWL_OFF: begin
                    state <= PGM_RECOVER;
                end

                // Reload the map after a pulse into a record row, with busy held high
                // PRE has held the bitlines since Q1, so the record read may start at Q4.
                PGM_RECOVER: begin
                    if (pgm_record) begin
                        state <= LOAD_FIRST;
                        row   <= row_select(RECORD_FIRST);
                        rden  <= segment_select(RECORD_FIRST);
                        cb    <= code;
                    end else begin
                        state <= IDLE;
                        busy  <= 1'b0;
                    end
                end

                // Take record 0 and read record 1 in the next segment
                LOAD_FIRST: begin
                    state        <= LOAD_SECOND;
                    first_record <= q;
                    rden         <= segment_select(LAST_ROW);
                end

                // Apply each record that is valid with good parity
                LOAD_SECOND: begin
                    state        <= IDLE;
                    busy         <= 1'b0;
                    ready        <= 1'b1;
                    row          <= '0;
                    rden         <= '0;
                    cb           <= 6'd0;
                    map_valid    <= {record_good(q), record_good(first_record)};
                    map_row[0]   <= first_record[5:0];
                    map_row[1]   <= q[5:0];
                    red_fail     <= REPAIR && (record_bad(first_record) || record_bad(q));
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

    // Raise extend on the falling edge, so it never moves near a rising edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            extend <= 1'b0;
        else
            extend <= (state == MARGIN_HOLD);
    end

endmodule
