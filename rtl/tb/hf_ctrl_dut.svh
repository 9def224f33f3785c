// hf_ctrl outputs and instance, shared by the controller testbenches
// The including module sets ROWS and declares the inputs clk, rst_n, rd, addr, margin, pgm,
// pcol, recal, q and q_rep.

    localparam bit REPAIR     = (ROWS == 64);
    localparam int SEGMENTS   = REPAIR ? 4 : 1;
    localparam int LOCAL_ROWS = REPAIR ? 17 : 16;
    localparam int SELECTS    = 8 * SEGMENTS;

    logic [7:0]  dout;
    logic        ready, cal_fail, busy, rep, wwl, pre_off, extend, red_fail;
    logic [5:0]  code, cb;
    logic [LOCAL_ROWS-1:0] row;
    logic [SEGMENTS-1:0]   rden;
    logic [SELECTS-1:0]    psel;

    hf_ctrl #(.ROWS(ROWS)) dut (
        .clk(clk), .rst_n(rst_n), .rd(rd), .addr(addr), .margin(margin),
        .pgm(pgm), .pcol(pcol), .recal(recal), .q(q), .q_rep(q_rep),
        .dout(dout), .ready(ready), .cal_fail(cal_fail), .busy(busy), .code(code),
        .row(row), .rep(rep), .rden(rden), .wwl(wwl), .pre_off(pre_off),
        .extend(extend), .psel(psel), .cb(cb), .red_fail(red_fail)
    );
