// fb edge counter, read in the ref domain.
// A Gray counter clocked by fb crosses into the ref domain through two flops clocked on the
// falling edge of ref, so a locked fb edge never lands on a sampling edge. The count is turned
// back into binary and registered on the rising edge of ref, where the windows take differences.
module pll_fb_counter #(
    parameter int WIDTH = 8
) (
    input  logic             fb,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic             fb_rst_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] decoded;

    // fb domain
    pll_reset_sync fb_reset (
        .clk      (fb),
        .rst_n_in (rst_n),
        .rst_n_out(fb_rst_n)
    );

    assign binary_next = binary + 1'b1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // synchroniser on the falling edge of ref
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary
    for (genvar i = 0; i < WIDTH; i++) begin : gray_decode
        assign decoded[i] = ^(gray_sync >> i);
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= decoded;
    end

endmodule
