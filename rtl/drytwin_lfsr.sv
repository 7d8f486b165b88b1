// Chopper bit source: x^31 + x^28 + 1 Fibonacci LFSR
module drytwin_lfsr (
    input  logic clk,
    input  logic rst_n,
    input  logic advance,
    output logic bit_out,
    output logic lead
);

    localparam logic [30:0] SEED = 31'h2b5e_9c37;

    logic [30:0] state;
    logic        feedback;

    assign feedback = state[30] ^ state[27];

    // The chopper bit is the feedback term, so every bit left in the register
    // has already been used. The lead bit is one of those (sixteen samples
    // old), which keeps it uncorrelated with the chopper bits after wake.
    assign bit_out = feedback;
    assign lead    = state[16];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else if (advance)
            state <= {state[29:0], feedback};
    end

endmodule
