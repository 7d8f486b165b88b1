// Drytwin conversion control
//
// Two SAR channels share one 16-cycle frame counter, with B eight cycles
// behind A, and take the chopper bits of their samples alternately from one
// LFSR. Sleep is taken by each channel at the end of its frame in progress.
// At wake a channel picked by an LFSR bit leads and the other joins at its
// own frame start, and each channel's first sample reuses its last pn.
module drytwin_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       dec_a,
    input  logic       dec_b,
    output logic       run,
    output logic       win_a,
    output logic       arm_a,
    output logic       cen_a,
    output logic       pn_a,
    output logic [8:0] m1_a,
    output logic [8:0] m0_a,
    output logic       win_b,
    output logic       arm_b,
    output logic       cen_b,
    output logic       pn_b,
    output logic [8:0] m1_b,
    output logic [8:0] m0_b,
    output logic [9:0] dout,
    output logic       dout_pn,
    output logic       dout_ch,
    output logic       dout_valid
);

    logic       sleep_meta;
    logic       sleep_sync;
    logic [3:0] cycle_a;
    logic       busy_a;
    logic       busy_b;
    logic [3:0] edge_a;
    logic [3:0] edge_b;
    logic       wake_start;
    logic       lead;
    logic       start_a;
    logic       start_b;
    logic       end_a;
    logic       end_b;
    logic       pn_next;
    logic [9:0] code_a;
    logic [9:0] code_b;

    // Sleep synchroniser
    //
    // The second flop takes the rising edge so that run can rise at the
    // following falling edge and the lead's window one edge later. This keeps
    // the first code within 119 ns of wake, and still leaves the first flop
    // half a clock period (3.1 ns) to resolve.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sleep_meta <= 1'b1;
        else
            sleep_meta <= sleep;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sleep_sync <= 1'b1;
        else
            sleep_sync <= sleep_meta;
    end

    // Frame position of the edge being taken
    assign edge_a = cycle_a + 4'd1;
    assign edge_b = edge_a ^ 4'd8;

    // Frame starts and ends
    assign wake_start = run && !sleep_sync && !busy_a && !busy_b;
    assign start_a = wake_start ? !lead : (busy_a || busy_b) && !sleep_sync && edge_a == 4'd15;
    assign start_b = wake_start ?  lead : (busy_a || busy_b) && !sleep_sync && edge_b == 4'd15;
    assign end_a   = busy_a && edge_a == 4'd15;
    assign end_b   = busy_b && edge_b == 4'd15;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run     <= 1'b0;
            busy_a  <= 1'b0;
            busy_b  <= 1'b0;
            cycle_a <= '0;
        end else begin
            run <= !sleep_sync || busy_a || busy_b;

            if (start_a)
                busy_a <= 1'b1;
            else if (end_a)
                busy_a <= 1'b0;

            if (start_b)
                busy_b <= 1'b1;
            else if (end_b)
                busy_b <= 1'b0;

            // The lead's start edge counts as its edge 15
            if (wake_start)
                cycle_a <= lead ? 4'd7 : 4'd15;
            else if (busy_a || busy_b)
                cycle_a <= edge_a;
        end
    end

    // Chopper bits
    //
    // A channel that starts from idle keeps its pn, so the code after wake
    // has the polarity of the code before sleep. The LFSR also steps at each
    // wake, so short bursts do not repeat the same lead.
    drytwin_lfsr u_lfsr (
        .clk     (clk),
        .rst_n   (rst_n),
        .advance (wake_start || (start_a && busy_a) || (start_b && busy_b)),
        .bit_out (pn_next),
        .lead    (lead)
    );

    // Channels
    drytwin_sar u_sar_a (
        .clk        (clk),
        .rst_n      (rst_n),
        .edge_index (edge_a),
        .busy       (busy_a),
        .start      (start_a),
        .pn_load    (busy_a),
        .pn_bit     (pn_next),
        .dec        (dec_a),
        .win        (win_a),
        .arm        (arm_a),
        .cen        (cen_a),
        .pn         (pn_a),
        .m1         (m1_a),
        .m0         (m0_a),
        .code       (code_a)
    );

    drytwin_sar u_sar_b (
        .clk        (clk),
        .rst_n      (rst_n),
        .edge_index (edge_b),
        .busy       (busy_b),
        .start      (start_b),
        .pn_load    (busy_b),
        .pn_bit     (pn_next),
        .dec        (dec_b),
        .win        (win_b),
        .arm        (arm_b),
        .cen        (cen_b),
        .pn         (pn_b),
        .m1         (m1_b),
        .m0         (m0_b),
        .code       (code_b)
    );

    // Output code
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout       <= '0;
            dout_pn    <= 1'b0;
            dout_ch    <= 1'b0;
            dout_valid <= 1'b0;
        end else begin
            dout_valid <= end_a || end_b;
            if (end_a) begin
                dout    <= code_a;
                dout_pn <= pn_a;
                dout_ch <= 1'b0;
            end else if (end_b) begin
                dout    <= code_b;
                dout_pn <= pn_b;
                dout_ch <= 1'b1;
            end
        end
    end

endmodule
