// Wake-up sequencer between the d pins and the DAC's register. en low resets it at once; its release is synchronised
// to clk by two flip-flops, and from then on it counts update edges (clk falling) and raises ready on the N-th.
// Until ready it presents mid-code 128 to the register whatever d carries; from ready on, d passes unchanged.
// Its flip-flops take the update edge, so code moves with d, half a period before the register's delayed rising edge.
`default_nettype none

module fs_sequencer #(
    // ready on the (N+1)-th update edge after the one that takes en: 180 to 190 ns after en plus the cells' delays,
    // after the slowest wake (148.4 ns at slow, 174.5 ns at the worst crossing) and within the 200 ns wake limit
    parameter int N = 17
) (
    input  wire logic       clk,
    input  wire logic       en,
    input  wire logic [7:0] d,
    output logic      [7:0] code,
    output logic            ready
);

    localparam logic [7:0] MID_CODE = 8'd128;

    logic [1:0] en_sync;
    logic [4:0] count;

    // synchroniser, counter and ready; all cleared while en is low
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            en_sync <= 2'b00;
            count   <= '0;
            ready   <= 1'b0;
        end else begin
            en_sync <= {en_sync[0], 1'b1};
            if (en_sync[1] && !ready) begin
                count <= count + 5'd1;
                if (count == 5'(N - 1)) ready <= 1'b1;
            end
        end
    end

    // mid-code until ready
    assign code = ready ? d : MID_CODE;

endmodule

`default_nettype wire
