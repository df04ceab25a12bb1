// tubsteerdac front end

module dac_frontend (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] d,
    output logic [7:0] q
);

    localparam logic [7:0] MidScale = 8'h80;

    logic [1:0] reset_sync;
    logic       reset_sync_n;

    // release reset two edges after rst_n rises
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign reset_sync_n = reset_sync[1];

    // register the code, parked at mid-scale in reset
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            q <= MidScale;
        end else begin
            q <= d;
        end
    end

endmodule
