// Register block on the reference clock. Writes take effect on the rising edge while reg_write is
// high, and a read returns on reg_rdata after the rising edge that takes reg_addr. A restart
// reaches the sequencer a cycle after the edge that writes it, when manual_band already holds the
// value written. The sticky lock_lost and ref_lost bits clear on a written 1, and an event in the
// same cycle wins over the clear.
module kuslo_registers (
    input  logic       clk,
    input  logic       rst_n,

    // bus
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    // control
    output logic       enable,
    output logic       auto_recal,
    output logic       manual_band,
    output logic       restart,
    output logic [3:0] band_manual,

    // status
    input  logic       locked,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       lock_lost_event,
    input  logic       ref_lost_event,
    input  logic       ref_stalled,
    input  logic [3:0] band,
    input  logic       count_long,
    input  logic [7:0] count_error
);

    localparam logic [2:0] CONTROL     = 3'd0;
    localparam logic [2:0] BAND_MANUAL = 3'd1;
    localparam logic [2:0] STATUS      = 3'd2;
    localparam logic [2:0] BAND        = 3'd3;
    localparam logic [2:0] COUNT       = 3'd4;

    logic       control_write;
    logic       lock_lost;
    logic       ref_lost;
    logic [7:0] read_value;
    logic [7:0] read_register;
    logic       status_read;

    assign control_write = reg_write && reg_addr == CONTROL;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b1;
            auto_recal  <= 1'b1;
            manual_band <= 1'b0;
            band_manual <= '0;
            lock_lost   <= 1'b0;
            ref_lost    <= 1'b0;
            restart     <= 1'b0;
        end else begin
            restart <= control_write && reg_wdata[3] && reg_wdata[0];

            if (control_write) begin
                enable      <= reg_wdata[0];
                auto_recal  <= reg_wdata[1];
                manual_band <= reg_wdata[2];
            end

            if (reg_write && reg_addr == BAND_MANUAL)
                band_manual <= reg_wdata[3:0];

            if (lock_lost_event)
                lock_lost <= 1'b1;
            else if (reg_write && reg_addr == STATUS && reg_wdata[3])
                lock_lost <= 1'b0;

            if (ref_lost_event)
                ref_lost <= 1'b1;
            else if (reg_write && reg_addr == STATUS && reg_wdata[4])
                ref_lost <= 1'b0;
        end
    end

    // read
    always_comb begin
        case (reg_addr)
            CONTROL:     read_value = {5'b0, manual_band, auto_recal, enable};
            BAND_MANUAL: read_value = {4'b0, band_manual};
            STATUS:      read_value = {3'b0, ref_lost, lock_lost, cal_fail, cal_done, locked};
            BAND:        read_value = {count_long, 3'b0, band};
            COUNT:       read_value = count_error;
            default:     read_value = 8'h00;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_register <= '0;
            status_read   <= 1'b0;
        end else begin
            read_register <= read_value;
            status_read   <= reg_addr == STATUS;
        end
    end

    // The watchdog's own flag acts after the register, so that STATUS reads ref_lost 1 and locked 0
    // while the reference is stopped and the read register cannot follow. It also keeps the div_clk
    // flag off every path into a reference flop.
    assign reg_rdata = (read_register & ~{7'b0, status_read && ref_stalled}) | {3'b0, status_read && ref_stalled, 4'b0};

endmodule
