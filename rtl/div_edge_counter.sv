// Gray-coded count of div edges, read on ref_clk through a two-flop synchroniser.
module div_edge_counter #(
    parameter int WIDTH = 8
) (
    input  logic             div_clk,
    input  logic             ref_clk,
    input  logic             rst_n,          // synchronised to ref_clk
    output logic [WIDTH-1:0] count           // binary, ref_clk domain
);

    // DIV DOMAIN
    logic             div_rst_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] binary_next;

    reset_sync div_reset (
        .clk        (div_clk),
        .rst_n      (rst_n),
        .sync_rst_n (div_rst_n)
    );

    assign binary_next = binary + 1'b1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // CROSSING
    // Only gray leaves the div domain, so a sample taken during a change is off by one count at most.
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] gray_binary;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb begin
        for (int i = 0; i < WIDTH; i++)
            gray_binary[i] = ^(gray_sync >> i);
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= gray_binary;
    end

endmodule
