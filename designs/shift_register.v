// Four-stage shift register with active-low asynchronous reset
module shift_register (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       din,
    output reg  [3:0] q
);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 4'b0000;
        else
            q <= {q[2:0], din};
    end

endmodule
