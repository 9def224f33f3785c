// hf_ctrl outputs and instance, shared by the controller testbenches
// The including module declares the inputs clk, rst_n, rd, addr, margin, pgm, pcol, recal, q and q_rep.

    logic [7:0]  dout;
    logic        ready, cal_fail, busy, rep, rden, wwl, pre_off, extend;
    logic [5:0]  code, cb;
    logic [15:0] row;
    logic [7:0]  psel;

    hf_ctrl dut (
        .clk(clk), .rst_n(rst_n), .rd(rd), .addr(addr), .margin(margin),
        .pgm(pgm), .pcol(pcol), .recal(recal), .q(q), .q_rep(q_rep),
        .dout(dout), .ready(ready), .cal_fail(cal_fail), .busy(busy), .code(code),
        .row(row), .rep(rep), .rden(rden), .wwl(wwl), .pre_off(pre_off),
        .extend(extend), .psel(psel), .cb(cb)
    );
