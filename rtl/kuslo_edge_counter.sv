// Counts div_clk rising edges over a window of 128 or 320 reference cycles. A Gray counter runs
// freely on div_clk, and the reference domain synchronises it, converts it to binary and takes
// the difference between the samples at the two ends of the window. Both samples pass the same
// two synchroniser flops and the binary register, so the counted span is exactly the window, and
// it opens three reference cycles before the edge that takes start. Each window also reports its
// pair error, the edges from the opening of the window before it to its own close minus the
// reference cycles in that span, which carries one count of quantisation for both windows.
module kuslo_edge_counter #(
    parameter int WIDTH = 10
) (
    input  logic                    ref_clk,
    input  logic                    ref_rst_n,
    input  logic                    div_clk,
    input  logic                    div_rst_n,
    input  logic                    start,
    input  logic                    long_window,
    output logic                    done,
    output logic [WIDTH-1:0]        count,
    output logic signed [WIDTH-1:0] pair_error
);

    localparam int HALF = WIDTH / 2;

    logic [WIDTH-1:0]      div_gray;
    logic [WIDTH-1:0]      ref_gray;
    logic [WIDTH-1:0]      ref_binary;
    logic [WIDTH-1:0]      sample;
    logic [WIDTH-1:0]      first;
    logic [HALF:0]         low_span;
    logic [WIDTH-HALF-1:0] high_sample;
    logic [8:0]            remaining;
    logic                  busy;

    logic [WIDTH-1:0]      cycles;
    logic [WIDTH-1:0]      lead;
    logic [WIDTH-1:0]      lead_first;
    logic [WIDTH-1:0]      lead_previous;
    logic                  opened;

    // div_clk domain
    kuslo_gray_counter #(.WIDTH(WIDTH)) gray_counter (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .gray  (div_gray)
    );

    // crossing
    kuslo_sync #(.WIDTH(WIDTH)) gray_sync (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .data_in  (div_gray),
        .data_out (ref_gray)
    );

    always_comb begin
        for (int i = 0; i < WIDTH; i++)
            ref_binary[i] = ^(ref_gray >> i);
    end

    // The difference is taken in two halves on successive edges, because a 10-bit ripple
    // subtraction in one cycle leaves almost no setup margin at the slow corner. The window's
    // end sample is therefore one edge older, and the timer runs one cycle longer to match.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            sample      <= '0;
            low_span    <= '0;
            high_sample <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            remaining   <= '0;
            first       <= '0;
            count       <= '0;
        end else begin
            sample      <= ref_binary;
            low_span    <= {1'b0, sample[HALF-1:0]} - {1'b0, first[HALF-1:0]};
            high_sample <= sample[WIDTH-1:HALF];
            done        <= 1'b0;

            if (start) begin
                busy      <= 1'b1;
                first     <= sample;
                remaining <= long_window ? 9'd320 : 9'd128;
            end else if (busy) begin
                if (remaining == '0) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= {high_sample - first[WIDTH-1:HALF] - low_span[HALF], low_span[HALF-1:0]};
                end else begin
                    remaining <= remaining - 1'b1;
                end
            end
        end
    end

    // Edges counted minus reference cycles, a cycle behind sample as the end of a window is, so
    // the lead taken the edge after start belongs to the sample that opened the window.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            cycles        <= '0;
            lead          <= '0;
            lead_first    <= '0;
            lead_previous <= '0;
            opened        <= 1'b0;
            pair_error    <= '0;
        end else begin
            cycles <= cycles + 1'b1;
            lead   <= sample - cycles;
            opened <= start;

            if (opened) begin
                lead_previous <= lead_first;
                lead_first    <= lead;
            end

            if (busy && remaining == '0)
                pair_error <= lead - lead_previous;
        end
    end

endmodule
