// pll_ctrl cocotb top

`timescale 1ps / 1ps

module tb_pll_ctrl;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       inwin = 1'b0;
    logic       sel = 1'b0;
    logic       we = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;
    logic [66:0] edges = '0;
    logic [63:0] widths = '0;
    logic       fdiv = 1'b0;

    logic [7:0] rdata;
    logic       bias_en, ring_en, filter_bypass, loop_en;
    logic [3:0] band;
    logic [4:0] icp;
    logic [1:0] nsel;
    logic       force_out;
    logic [1:0] vsel;
    logic       lock, lol, cal_fail;
    logic [26:0] status;

    pll_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .fdiv(fdiv), .enable(enable), .inwin(inwin),
        .sel(sel), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .bias_en(bias_en), .ring_en(ring_en), .filter_bypass(filter_bypass), .loop_en(loop_en),
        .band(band), .icp(icp),
        .nsel(nsel), .\force (force_out), .vsel(vsel), .lock(lock), .lol(lol), .cal_fail(cal_fail)
    );

    always #5000 clk = !clk;

    // Replay the model's fdiv pulses of one cycle from the next rising clk edge
    // A pulse may end after the following clk edge, because the delayed assignments are
    // queued independently.
    always @(posedge clk)
        for (int i = 0; i < 4; i++)
            if (i < edges[66:64]) begin
                fdiv <= #({16'd0, edges[16*i +: 16]}) 1'b1;
                fdiv <= #({16'd0, edges[16*i +: 16]} + {16'd0, widths[16*i +: 16]}) 1'b0;
            end

    assign status = {ctrl.state, ctrl.phase, lock, lol, cal_fail, bias_en, ring_en, filter_bypass, loop_en,
                     force_out, vsel, band, icp, nsel};

endmodule
