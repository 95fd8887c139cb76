// Phase test: fb more than about 1 ns late or early.
// up is sampled by ref_late and dn by fb_late, each edge about 1 ns after its own input edge,
// so either sample is high only when the other input came more than about 1 ns later. Both
// samples hold for a cycle and cross into the ref domain through two flops.
module pll_phase_check (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic up,
    input  logic dn,
    input  logic ref_late,
    input  logic fb_late,
    output logic error
);

    logic       up_seen;
    logic       dn_seen;
    logic [1:0] up_sync;
    logic [1:0] dn_sync;

    // fb late
    always_ff @(posedge ref_late or negedge rst_n) begin
        if (!rst_n) up_seen <= 1'b0;
        else        up_seen <= up;
    end

    // fb early
    always_ff @(posedge fb_late or negedge rst_n) begin
        if (!rst_n) dn_seen <= 1'b0;
        else        dn_seen <= dn;
    end

    // into the ref domain
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            up_sync <= 2'b00;
            dn_sync <= 2'b00;
        end else begin
            up_sync <= {up_sync[0], up_seen};
            dn_sync <= {dn_sync[0], dn_seen};
        end
    end

    // Left unregistered so that an error reaches the lock windows in the same cycle as the fb
    // count of that reference edge, two cycles after it.
    assign error = up_sync[1] | dn_sync[1];

endmodule
