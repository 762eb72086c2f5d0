// Reset testbench of kuslo_ctrl, counting output bits that are X or Z
`timescale 1ns/1ps
module reset_tb;

    localparam int RESET_CYCLES   = 16;
    localparam int RELEASE_CYCLES = 1600;
    localparam int ADDRESSES      = 8;
    localparam int BITS           = ADDRESSES * 8 + 8;

    logic       ref_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n   = 1'b1;
    logic       up_late = 1'b0;
    logic       dn_late = 1'b0;
    logic       vctrl_high = 1'b0;
    logic       vctrl_low  = 1'b0;
    logic [2:0] reg_addr   = 3'd0;
    logic [7:0] reg_wdata  = 8'h00;
    logic       reg_write  = 1'b0;

    logic [7:0] reg_rdata;
    logic       pll_en;
    logic       preset;
    logic [3:0] band;
    logic       locked;
    logic       cal_fail;

    logic [BITS-1:0] unknown = '0;
    int              samples = 0;
    int              count;

    kuslo_ctrl dut (.*);

    // 125 MHz reference, div_clk at 4.01 GHz / 32
    always #4.0 ref_clk = !ref_clk;
    always #3.99 div_clk = !div_clk;

    function automatic logic is_known(logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // reg_rdata carries the address taken at the last rising edge
    logic [2:0] shown = 3'd0;

    always @(posedge ref_clk) shown = reg_addr;

    // one sample: the read of one address, then the other outputs, and the next address on the bus
    task automatic check();
        for (int i = 0; i < 8; i++)
            if (!is_known(reg_rdata[i])) unknown[shown * 8 + i] = 1'b1;
        reg_addr = reg_addr + 1'b1;
        if (!is_known(pll_en))   unknown[64] = 1'b1;
        if (!is_known(preset))   unknown[65] = 1'b1;
        for (int i = 0; i < 4; i++)
            if (!is_known(band[i])) unknown[66 + i] = 1'b1;
        if (!is_known(locked))   unknown[70] = 1'b1;
        if (!is_known(cal_fail)) unknown[71] = 1'b1;
        samples++;
    endtask

    function automatic string bit_name(int index);
        if (index < 64) return $sformatf("reg_rdata[%0d] at address %0d", index % 8, index / 8);
        case (index)
            64:      return "pll_en";
            65:      return "preset";
            70:      return "locked";
            71:      return "cal_fail";
            default: return $sformatf("band[%0d]", index - 66);
        endcase
    endfunction

    // The reset is asserted between clock edges, so that only an asynchronous reset can clear
    // the outputs before the first check.
    initial begin
        #1.0 rst_n = 1'b0;
        #1.0 check();
        for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
            @(negedge ref_clk);
            #0.5 check();
        end

        #1.3 rst_n = 1'b1;
        for (int cycle = 0; cycle < RELEASE_CYCLES; cycle++) begin
            @(negedge ref_clk);
            #0.5 check();
        end

        count = 0;
        for (int i = 0; i < BITS; i++)
            if (unknown[i]) begin
                $display("reset_tb: unknown %s", bit_name(i));
                count++;
            end
        $display("reset_tb: samples %0d", samples);
        $display("reset_tb: bits %0d", BITS);
        $display("reset_tb: unknown_bits %0d", count);
        $display("reset_tb: finished");
        $finish;
    end

endmodule
