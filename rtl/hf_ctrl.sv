// hayfuse controller

`timescale 1ns/1ps

module hf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rd,
    input  logic [3:0] addr,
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
    output logic [15:0] row,
    output logic       rep,
    output logic       rden,
    output logic       wwl,
    output logic       pre_off,
    output logic       extend,
    output logic [7:0] psel,
    output logic [5:0] cb
);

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
        PGM_RECOVER
    } state_t;

    state_t      state;
    logic [1:0]  release_sync;
    logic [5:0]  trial_bit;
    logic [5:0]  low_code;
    logic [5:0]  margin_code;
    logic        data_read;
    logic [3:0]  pgm_row;
    logic [2:0]  pgm_col;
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
    assign accept_pgm    = idle_free && ready && !cal_fail && pgm && !pgm_last;
    assign accept_read   = idle_free && ready && !cal_fail && !pgm && rd;
    assign accept_recal  = idle_free && recal_request && !accept_pgm && !accept_read;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= WAIT_RESET;
            release_sync  <= 2'b00;
            trial_bit     <= 6'd0;
            low_code      <= 6'd0;
            margin_code   <= 6'd0;
            data_read     <= 1'b0;
            pgm_row       <= 4'd0;
            pgm_col       <= 3'd0;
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
            row           <= 16'd0;
            rep           <= 1'b0;
            rden          <= 1'b0;
            wwl           <= 1'b0;
            pre_off       <= 1'b0;
            psel          <= 8'd0;
            cb            <= 6'd0;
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
                        rden      <= 1'b1;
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
                        rden        <= 1'b0;
                        cb          <= 6'd0;
                        ready       <= 1'b1;
                        cal_fail    <= found_bad;
                        code        <= found[6] ? 6'd63 : found[5:0];
                        margin_code <= 6'(twice_found / 8'd3);
                        // Clear the last byte when a recalibration fails, as reset does
                        if (found_bad)
                            dout <= 8'd0;
                    end
                end

                IDLE: begin
                    row  <= 16'd0;
                    rden <= 1'b0;
                    cb   <= 6'd0;
                    if (accept_pgm) begin
                        state   <= PGM_RDEN_OFF;
                        busy    <= 1'b1;
                        pgm_row <= addr;
                        pgm_col <= pcol;
                    end else if (accept_recal) begin
                        // Rerun the trials, keeping the old code on its output until the end
                        state     <= CALIBRATE;
                        trial_bit <= 6'b100000;
                        low_code  <= 6'd0;
                        ready     <= 1'b0;
                        cal_fail  <= 1'b0;
                        rep       <= 1'b1;
                        rden      <= 1'b1;
                        cb        <= 6'b100000;
                    end else if (accept_read) begin
                        row  <= 16'd1 << addr;
                        rden <= 1'b1;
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
                    row   <= 16'd1 << pgm_row;
                    wwl   <= 1'b1;
                end

                PGM_WWL_ON: begin
                    if (pgm) begin
                        state   <= PGM_PRE_OFF;
                        pre_off <= 1'b1;
                    end else begin
                        state <= PGM_WWL_OFF;
                        row   <= 16'd0;
                        wwl   <= 1'b0;
                    end
                end

                PGM_PRE_OFF: begin
                    if (pgm) begin
                        state <= PGM_PSEL_ON;
                        psel  <= 8'd1 << pgm_col;
                    end else begin
                        state   <= PGM_PRE_ON;
                        pre_off <= 1'b0;
                    end
                end

                PGM_PSEL_ON: begin
                    if (!pgm) begin
                        state <= PGM_PSEL_OFF;
                        psel  <= 8'd0;
                    end
                end

                PGM_PSEL_OFF: begin
                    state   <= PGM_PRE_ON;
                    pre_off <= 1'b0;
                end

                PGM_PRE_ON: begin
                    state <= PGM_WWL_OFF;
                    row   <= 16'd0;
                    wwl   <= 1'b0;
                end

                PGM_WWL_OFF: begin
                    state <= PGM_RECOVER;
                end

                PGM_RECOVER: begin
                    state <= IDLE;
                    busy  <= 1'b0;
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
