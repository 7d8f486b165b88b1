// One channel's conversion sequence. Every register moves at the falling clk
// edge, and drytwin_ctrl gives the frame position as the index of the falling
// edge being taken (edge 15 closes a frame and may open the next one). The DAC
// set flops double as the code register: once the ninth decision is in, m1
// holds raw bits 9 to 1, so only the LSB needs a flop of its own.
module drytwin_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] edge_index,
    input  logic       busy,
    input  logic       start,
    input  logic       pn_load,
    input  logic       pn_bit,
    input  logic       dec,
    output logic       win,
    output logic       arm,
    output logic       cen,
    output logic       pn,
    output logic [8:0] m1,
    output logic [8:0] m0,
    output logic [9:0] code
);

    logic lsb;
    logic decide;
    logic [3:0] bit_index;

    // Decisions at edges 5 to 14, MSB first
    assign decide    = busy && edge_index >= 4'd5 && edge_index <= 4'd14;
    assign bit_index = 4'd13 - edge_index;

    assign code = {m1, lsb} ^ {10{pn}};

    // Phases
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            win <= 1'b0;
            arm <= 1'b0;
            cen <= 1'b0;
        end else begin
            if (start)
                win <= 1'b1;
            else if (busy && edge_index == 4'd1)
                win <= 1'b0;

            arm <= busy && edge_index == 4'd3;

            if (busy && edge_index == 4'd4)
                cen <= 1'b1;
            else if (busy && edge_index == 4'd14)
                cen <= 1'b0;
        end
    end

    // Chopper bit, held from one frame start to the next
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            pn <= 1'b0;
        else if (start && pn_load)
            pn <= pn_bit;
    end

    // DAC moves and LSB
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m1  <= '0;
            m0  <= '0;
            lsb <= 1'b0;
        end else if (start || (busy && edge_index == 4'd15)) begin
            m1 <= '0;
            m0 <= '0;
        end else if (decide) begin
            if (edge_index == 4'd14)
                lsb <= dec;
            else if (dec)
                m1[bit_index] <= 1'b1;
            else
                m0[bit_index] <= 1'b1;
        end
    end

endmodule
