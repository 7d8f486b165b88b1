// One channel's conversion sequence. Every register moves at the falling clk
// edge, and drytwin_ctrl gives the frame position as the index of the falling
// edge being taken (edge 15 closes a frame and may open the next one). The bit
// that the next decision sets is decoded one edge ahead, so that dec passes a
// single gate before each DAC move flop. The code is read from a copy of m1
// taken one edge later, which keeps the move flops' outputs lightly loaded.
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

    logic       lsb;
    logic [8:0] bits;
    logic       hold;
    logic [9:0] take;
    logic [8:0] skip;
    logic [8:0] m1_held;
    logic [8:0] m0_dropped;
    logic [8:0] m1_next;
    logic [8:0] m0_next;

    assign code = {bits, lsb} ^ {10{pn}};

    // Phases
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            win <= 1'b0;
            arm <= 1'b0;
            cen <= 1'b0;
        end else begin
            // win rises one edge after the frame start, where pn moves, so the
            // deselected gate stage is never lifted by a late pn
            win <= busy && edge_index == 4'd0;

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

    // Code bits
    //
    // Edge 14 sets no move, so at edge 15, where the code is taken, the copy
    // already holds all nine bits.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            bits <= '0;
        else
            bits <= m1;
    end

    // Bit select, one edge ahead
    //
    // take[k] is high ahead of the edge that decides raw bit k: edges 5 to 13
    // set m1 or m0 bit k - 1 for k = 9 down to 1, and edge 14 takes the LSB.
    // A busy frame runs its edges in order, so the select is a shift register
    // loaded at edge 4.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            take <= '0;
        else
            take <= {busy && edge_index == 4'd4, take[9:1]};
    end

    // DAC moves and LSB
    //
    // dec reaches each move flop through one gate of drytwin_move, whose
    // other inputs settle early. A frame's clear (its start or edge 15) never
    // falls on a decision edge.
    assign hold       = !(start || (busy && edge_index == 4'd15));
    assign skip       = ~take[9:1];
    assign m1_held    = m1 & {9{hold}};
    assign m0_dropped = ~(m0 & {9{hold}});

    drytwin_move u_move [8:0] (
        .take       (take[9:1]),
        .skip       (skip),
        .dec        (dec),
        .m1_held    (m1_held),
        .m0_dropped (m0_dropped),
        .m1_next    (m1_next),
        .m0_next    (m0_next)
    );

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m1  <= '0;
            m0  <= '0;
            lsb <= 1'b0;
        end else begin
            m1  <= m1_next;
            m0  <= m0_next;
            lsb <= take[0] ? dec : lsb;
        end
    end

endmodule

// Next state of one bit's DAC move flops. The flow keeps this module whole,
// so that synthesis maps each output to a single gate with dec at its input.
module drytwin_move (
    input  logic take,
    input  logic skip,
    input  logic dec,
    input  logic m1_held,
    input  logic m0_dropped,
    output logic m1_next,
    output logic m0_next
);

    assign m1_next = m1_held | (take & dec);
    assign m0_next = ~((skip | dec) & m0_dropped);

endmodule
