// pll_ctrl reset test

`timescale 1ps / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fdiv = 1'b0;
    logic       enable = 1'b0;
    logic       inwin = 1'b0;
    logic       sel = 1'b0;
    logic       we = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;

    logic [7:0] rdata;
    logic       bias_en, ring_en, filter_bypass, loop_en;
    logic [3:0] band;
    logic [4:0] icp;
    logic [1:0] nsel;
    logic       force_out;
    logic [1:0] vsel;
    logic       lock, lol, cal_fail;

    pll_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .fdiv(fdiv), .enable(enable), .inwin(inwin),
        .sel(sel), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .bias_en(bias_en), .ring_en(ring_en), .filter_bypass(filter_bypass), .loop_en(loop_en),
        .band(band), .icp(icp),
        .nsel(nsel), .\force (force_out), .vsel(vsel), .lock(lock), .lol(lol), .cal_fail(cal_fail)
    );

    // Reference and divided clocks
    always #5000 clk = !clk;
    always #4650 fdiv = !fdiv;

    localparam int OUTPUTS = 13;
    logic [OUTPUTS-1:0] unknown = '0;
    int checks = 0;

    // Flag every output bit that is X or Z
    task automatic check_outputs();
        logic [OUTPUTS-1:0] now;
        now = {^rdata === 1'bx, ^bias_en === 1'bx, ^ring_en === 1'bx, ^filter_bypass === 1'bx, ^loop_en === 1'bx,
               ^band === 1'bx, ^icp === 1'bx, ^nsel === 1'bx, ^force_out === 1'bx,
               ^vsel === 1'bx, ^lock === 1'bx, ^lol === 1'bx, ^cal_fail === 1'bx};
        unknown |= now;
        checks++;
    endtask

    task automatic run_checked(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            addr <= addr + 4'h1;
            inwin <= $urandom_range(0, 1);
            check_outputs();
        end
    endtask

    initial begin
        // Hold reset with the sequence disabled
        repeat (5) @(negedge clk);
        rst_n <= 1'b1;
        sel <= 1'b1;
        run_checked(20);

        // Run the sequence into the band search
        enable <= 1'b1;
        run_checked(300);

        // Reset again in mid-sequence with enable high
        rst_n <= 1'b0;
        repeat (3) @(negedge clk);
        rst_n <= 1'b1;
        run_checked(300);

        $display("checked cycles: %0d", checks);
        $display("rdata %0d bias_en %0d ring_en %0d filter_bypass %0d loop_en %0d band %0d icp %0d nsel %0d force %0d vsel %0d lock %0d lol %0d cal_fail %0d",
                 unknown[12], unknown[11], unknown[10], unknown[9], unknown[8], unknown[7], unknown[6],
                 unknown[5], unknown[4], unknown[3], unknown[2], unknown[1], unknown[0]);
        $display("unknown output ports: %0d", $countones(unknown));
        $display("reset test complete");
        $finish;
    end

endmodule
