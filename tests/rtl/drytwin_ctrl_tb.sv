// Self-checking testbench for drytwin_ctrl
`timescale 1ns / 1ps

module drytwin_ctrl_tb;

    localparam real PERIOD       = 6.25;
    localparam real LEAD_LIMIT   = 119.0;
    localparam real FOLLOW_LIMIT = 169.0;
    localparam real WAKE_LIMIT   = 200.0;
    localparam real SYNC_TIME    = 2 * PERIOD;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sleep = 1'b0;
    logic dec_a = 1'b0;
    logic dec_b = 1'b0;

    logic       run;
    logic       win_a, arm_a, cen_a, pn_a;
    logic       win_b, arm_b, cen_b, pn_b;
    logic [8:0] m1_a, m0_a, m1_b, m0_b;
    logic [9:0] dout;
    logic       dout_pn, dout_ch, dout_valid;

    drytwin_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .sleep      (sleep),
        .dec_a      (dec_a),
        .dec_b      (dec_b),
        .run        (run),
        .win_a      (win_a),
        .arm_a      (arm_a),
        .cen_a      (cen_a),
        .pn_a       (pn_a),
        .m1_a       (m1_a),
        .m0_a       (m0_a),
        .win_b      (win_b),
        .arm_b      (arm_b),
        .cen_b      (cen_b),
        .pn_b       (pn_b),
        .m1_b       (m1_b),
        .m0_b       (m0_b),
        .dout       (dout),
        .dout_pn    (dout_pn),
        .dout_ch    (dout_ch),
        .dout_valid (dout_valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    wire [57:0] outputs = {dout_valid, dout_ch, dout_pn, dout, m0_b, m1_b, m0_a, m1_a,
                           pn_b, cen_b, arm_b, win_b, pn_a, cen_a, arm_a, win_a, run};

    wire [1:0] win = {win_b, win_a};
    wire [1:0] arm = {arm_b, arm_a};
    wire [1:0] cen = {cen_b, cen_a};
    wire [1:0] pn  = {pn_b, pn_a};

    function automatic [8:0] m1_of(input integer c);
        m1_of = c ? m1_b : m1_a;
    endfunction

    function automatic [8:0] m0_of(input integer c);
        m0_of = c ? m0_b : m0_a;
    endfunction

    // Results
    integer passes = 0;
    integer fails  = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passes = passes + 1;
        end else begin
            fails = fails + 1;
            if (fails <= 30)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Comparator and DAC model
    //
    // Inputs and offsets are in LSB from mid-scale. The residue uses the DUT's
    // own DAC state, so a wrong move shows up as a wrong code.
    real    vin [0:1];
    real    offset [0:1];
    real    held [0:1];
    real    held_vin [0:1];
    bit     held_pn [0:1];
    real    sample_time [0:1];
    integer seed = 11;

    function automatic real residue(input integer c);
        real      r;
        integer   j;
        bit [8:0] m1;
        bit [8:0] m0;
        r  = held[c];
        m1 = m1_of(c);
        m0 = m0_of(c);
        for (j = 0; j < 9; j = j + 1) begin
            if (m1[j]) r = r - (1 << j);
            if (m0[j]) r = r + (1 << j);
        end
        return r;
    endfunction

    function automatic integer expected_dout(input integer c);
        real    level;
        integer raw;
        level = $floor(held[c] + 512.0);
        raw = level < 0.0 ? 0 : level > 1023.0 ? 1023 : $rtoi(level);
        return held_pn[c] ? 1023 - raw : raw;
    endfunction

    // Decisions outside the comparison cycles are random, because the
    // logic must ignore them.
    always @(posedge clk) begin : comparator
        integer c;
        bit decision;
        for (c = 0; c < 2; c = c + 1) begin
            if (arm[c]) begin
                held[c]        = (pn[c] ? -vin[c] : vin[c]) + offset[c];
                held_vin[c]    = vin[c];
                held_pn[c]     = pn[c];
                sample_time[c] = $realtime;
            end
            decision = cen[c] ? residue(c) > 0.0 : $random(seed);
            if (c == 0)
                dec_a <= #0.2 decision;
            else
                dec_b <= #0.2 decision;
        end
    end

    // Known outputs from the first clock edge after reset
    bit reset_seen = 1'b0;

    always @(negedge rst_n) reset_seen = 1'b1;

    integer unknown_edges = 0;

    always @(clk)
        if (reset_seen) begin
            check(!$isunknown(outputs), "unknown output");
            if ($isunknown(outputs))
                unknown_edges = unknown_edges + 1;
        end

    // Outputs move at falling clk edges or at reset only
    realtime last_fall = -1.0;

    always @(negedge clk) last_fall = $realtime;

    always @(outputs)
        if (rst_n === 1'b1)
            check($realtime == last_fall, $sformatf("output change away from a falling edge (%h)", outputs));

    // Sleep and wake bookkeeping
    realtime sleep_change = 0.0;
    realtime wake_time = 0.0;
    bit      waking = 1'b0;
    integer  lead = -1;
    realtime first_code [0:1];
    bit      first_seen [0:1];
    bit      after_wake [0:1];
    bit      last_pn [0:1];
    bit      have_last [0:1];
    integer  last_code [0:1];
    real     last_vin [0:1];
    integer  lead_count [0:1];
    integer  wake_pn_count [0:3];
    integer  wakes = 0;
    real     worst_delay [0:1];
    integer  codes = 0;
    bit      chopper_bits [0:255];
    integer  chopper_count = 0;
    integer  chopper_longest = 0;

    task automatic note_wake;
        integer c;
        wake_time = $realtime;
        waking = 1'b1;
        lead = -1;
        wakes = wakes + 1;
        chopper_count = 0;
        for (c = 0; c < 2; c = c + 1) begin
            first_seen[c] = 1'b0;
            after_wake[c] = 1'b1;
        end
    endtask

    always @(sleep) sleep_change = $realtime;

    // Frame checker
    //
    // frame_edge is the frame position of each channel's last falling edge
    // (0 at the edge that raised win), or -1 when idle.
    integer     frame_edge [0:1];
    bit         sampled [0:1];
    bit         prev_run;
    bit         prev2_run;
    bit [1:0]   prev_win;
    bit [1:0]   prev_pn;
    bit [1:0]   prev2_pn;
    bit         prev_asleep;
    bit         prev_awake;
    bit [8:0]   prev_m1 [0:1];
    bit [8:0]   prev_m0 [0:1];
    bit [9:0]   prev_dout;
    bit         prev_dout_pn;
    bit         prev_dout_ch;
    bit [1:0]   taken;
    integer     idle_edges = 0;

    task automatic snapshot;
        prev2_run    = prev_run;
        prev_run     = run;
        prev_win     = win;
        prev2_pn     = prev_pn;
        prev_pn      = pn;
        prev_asleep  = sleep_steady(1'b1);
        prev_awake   = sleep_steady(1'b0);
        prev_m1[0]   = m1_a;
        prev_m0[0]   = m0_a;
        prev_m1[1]   = m1_b;
        prev_m0[1]   = m0_b;
        prev_dout    = dout;
        prev_dout_pn = dout_pn;
        prev_dout_ch = dout_ch;
    endtask

    task automatic clear_frames;
        frame_edge[0] = -1;
        frame_edge[1] = -1;
        sampled[0] = 1'b0;
        sampled[1] = 1'b0;
        chopper_count = 0;
    endtask

    function automatic bit sleep_steady(input bit level);
        return sleep == level && $realtime - 1.0 - sleep_change >= SYNC_TIME;
    endfunction

    // Chopper bits of one burst must follow x^31 + x^28 + 1
    task automatic note_chopper(input bit value);
        if (chopper_count < 256) begin
            chopper_bits[chopper_count] = value;
            if (chopper_count >= 31)
                check(value == (chopper_bits[chopper_count - 31] ^ chopper_bits[chopper_count - 28]),
                      "chopper bit breaks the LFSR recurrence");
            chopper_count = chopper_count + 1;
            if (chopper_count > chopper_longest)
                chopper_longest = chopper_count;
        end
    endtask

    task automatic check_idle(input integer c);
        check(!win[c] && !arm[c] && !cen[c] && m1_of(c) == 0 && m0_of(c) == 0,
              $sformatf("channel %0d active while idle", c));
        check(pn[c] == prev_pn[c], $sformatf("channel %0d pn moved while idle", c));
    endtask

    task automatic check_code(input integer c);
        realtime delay;
        check(sampled[c], $sformatf("channel %0d code without its own sampling edge", c));
        check(dout_valid && dout_ch == c, $sformatf("channel %0d code missing at frame end", c));
        check(dout_pn == held_pn[c], $sformatf("channel %0d dout_pn differs from the sampled pn", c));
        check(dout == expected_dout(c),
              $sformatf("channel %0d dout %0d, expected %0d", c, dout, expected_dout(c)));
        check($abs($realtime - 1.0 - sample_time[c] - 11.5 * PERIOD) < 0.001,
              $sformatf("channel %0d code not 11.5 cycles after its sampling edge", c));
        codes = codes + 1;

        if (after_wake[c]) begin
            check(dout_pn == last_pn[c], $sformatf("channel %0d first pn after wake differs", c));
            if (have_last[c] && held_vin[c] == last_vin[c])
                check(dout == last_code[c],
                      $sformatf("channel %0d first code after wake %0d, before sleep %0d", c, dout, last_code[c]));
            wake_pn_count[2 * c + dout_pn] = wake_pn_count[2 * c + dout_pn] + 1;
            after_wake[c] = 1'b0;
        end

        if (waking && !first_seen[c]) begin
            delay = $realtime - 1.0 - wake_time;
            first_seen[c] = 1'b1;
            first_code[c] = $realtime - 1.0;
            if (c == lead && delay > worst_delay[0])
                worst_delay[0] = delay;
            if (c != lead && delay > worst_delay[1])
                worst_delay[1] = delay;
            check(delay <= WAKE_LIMIT, $sformatf("channel %0d first code %0.2f ns after wake", c, delay));
            if (c == lead)
                check(delay <= LEAD_LIMIT, $sformatf("lead channel %0d first code %0.2f ns after wake", c, delay));
            else
                check(delay <= FOLLOW_LIMIT, $sformatf("channel %0d first code %0.2f ns after wake", c, delay));
            if (first_seen[0] && first_seen[1] && lead >= 0)
                check($abs(first_code[1 - lead] - first_code[lead] - 8 * PERIOD) < 0.001,
                      "codes after wake not 50 ns apart");
        end

        last_code[c] = dout;
        last_pn[c]   = dout_pn;
        last_vin[c]  = held_vin[c];
        have_last[c] = 1'b1;
    endtask

    task automatic step_channel(input integer c, input bit decision);
        integer   e;
        integer   b;
        bit [8:0] m1;
        bit [8:0] m0;
        e  = (frame_edge[c] + 1) % 16;
        m1 = m1_of(c);
        m0 = m0_of(c);

        // Whether a frame goes on after its edge 15 shows only in win at edge 0
        if (e == 0 && !win[c]) begin
            check(prev_pn[c] == prev2_pn[c], $sformatf("channel %0d pn moved at sleep", c));
            check(!prev_awake, $sformatf("channel %0d stopped while awake", c));
            check_idle(c);
            e = -1;
        end else begin
            check(win[c] == (e == 0), $sformatf("channel %0d win wrong at edge %0d", c, e));
            check(arm[c] == (e == 3), $sformatf("channel %0d arm wrong at edge %0d", c, e));
            check(cen[c] == (e >= 4 && e <= 13), $sformatf("channel %0d cen wrong at edge %0d", c, e));
            if (e != 15)
                check(pn[c] == prev_pn[c], $sformatf("channel %0d pn moved at edge %0d", c, e));
        end

        if (e == 0) begin
            check(!prev_asleep, $sformatf("channel %0d started a frame in sleep", c));
            check(m1 == 0 && m0 == 0, $sformatf("channel %0d DAC not reset", c));
            note_chopper(pn[c]);
        end else if (e == 4) begin
            check($abs($realtime - 1.0 - PERIOD / 2 - sample_time[c]) < 0.001,
                  $sformatf("channel %0d not sampled at the rising edge of cycle 4", c));
            sampled[c] = 1'b1;
        end else if (e >= 5 && e <= 13) begin
            b = 13 - e;
            check(m1 == (prev_m1[c] | (9'(decision) << b)) && m0 == (prev_m0[c] | (9'(!decision) << b)),
                  $sformatf("channel %0d DAC move wrong at edge %0d", c, e));
        end else if (e == 14) begin
            check(m1 == prev_m1[c] && m0 == prev_m0[c], $sformatf("channel %0d DAC moved on the LSB", c));
        end else if (e == 15) begin
            check(m1 == 0 && m0 == 0, $sformatf("channel %0d DAC not reset at frame end", c));
            check_code(c);
            taken[c] = 1'b1;
            sampled[c] = 1'b0;
        end
        frame_edge[c] = e;
    endtask

    // An idle channel's start edge changes no output, so its frame is seen
    // from win at edge 0.
    task automatic start_channel(input integer c);
        integer other;
        other = 1 - c;
        check(!arm[c] && !cen[c] && m1_of(c) == 0 && m0_of(c) == 0,
              $sformatf("channel %0d starts with arm, cen or DAC set", c));
        check(pn[c] == prev_pn[c] && pn[c] == prev2_pn[c], $sformatf("channel %0d did not reuse its pn at wake", c));
        check(!prev_asleep, $sformatf("channel %0d woke in sleep", c));
        if (frame_edge[other] >= 0) begin
            check(frame_edge[other] == 8, $sformatf("channel %0d not 8 cycles from the other", c));
        end else begin
            check(prev2_run, $sformatf("channel %0d started before run", c));
            if (waking && lead < 0) begin
                lead = c;
                lead_count[c] = lead_count[c] + 1;
            end
        end
        frame_edge[c] = 0;
        sampled[c] = 1'b0;
    endtask

    task automatic check_edge(input bit [1:0] decisions);
        integer c;
        bit [1:0] was_idle;
        taken = 2'b00;
        was_idle = {frame_edge[1] < 0, frame_edge[0] < 0};

        for (c = 0; c < 2; c = c + 1)
            if (!was_idle[c])
                step_channel(c, decisions[c]);

        // A joiner must start on the lead's edge 7 once awake
        for (c = 0; c < 2; c = c + 1) begin
            if (was_idle[c]) begin
                if (win[c])
                    start_channel(c);
                else begin
                    check_idle(c);
                    if (frame_edge[1 - c] == 8 && !was_idle[1 - c] && prev_awake)
                        check(1'b0, $sformatf("channel %0d did not join", c));
                end
            end
        end

        for (c = 0; c < 2; c = c + 1)
            if (win[c] && !prev_win[c])
                check(pn[c] == prev_pn[c], $sformatf("channel %0d pn moved where win rose", c));

        check(dout_valid == (taken != 0), "dout_valid without a frame end");
        if (taken == 0)
            check(dout == prev_dout && dout_pn == prev_dout_pn && dout_ch == prev_dout_ch,
                  "dout moved without dout_valid");

        if (!run)
            check(frame_edge[0] < 0 && frame_edge[1] < 0 && taken == 0, "channel busy without run");
        idle_edges = (frame_edge[0] < 0 && frame_edge[1] < 0) ? idle_edges + 1 : 0;
        if (idle_edges > 2 && sleep_steady(1'b1))
            check(!run, "run high in sleep");
    endtask

    bit [1:0] decisions;

    always @(negedge clk) begin
        decisions = {dec_b, dec_a};
        #1;
        if (rst_n)
            check_edge(decisions);
        snapshot();
    end

    // Reset
    task automatic assert_reset;
        rst_n = 1'b0;
        #0.05;
        check(outputs == 0, "outputs not cleared by reset");
        clear_frames();
        snapshot();
        waking = 1'b0;
    endtask

    task automatic release_reset;
        rst_n = 1'b1;
        last_pn[0] = 1'b0;
        last_pn[1] = 1'b0;
        have_last[0] = 1'b0;
        have_last[1] = 1'b0;
        if (!sleep)
            note_wake();
    endtask

    task automatic apply_reset(input realtime hold);
        assert_reset();
        #(hold - 0.05);
        release_reset();
    endtask

    // A reset in sleep must leave every output at its reset value until sleep
    // falls. The release comes release_after ns past a falling clk edge, so
    // either flop of the synchroniser can be the first to take an edge.
    bit asleep_after_reset = 1'b0;

    always @(outputs)
        if (asleep_after_reset)
            check(1'b0, $sformatf("output moved in sleep after reset (%h)", outputs));

    task automatic reset_in_sleep(input real release_after);
        check(sleep, "reset in sleep without sleep");
        assert_reset();
        asleep_after_reset = 1'b1;
        #(2 * PERIOD);
        @(negedge clk);
        #(release_after);
        release_reset();
        #(40 * PERIOD);
        check(outputs == 0, "outputs set in sleep after reset");
        asleep_after_reset = 1'b0;
    endtask

    // Waits
    task automatic wait_codes(input integer count);
        integer target;
        target = codes + count;
        fork : waiting
            wait (codes >= target);
            begin
                #(count * 8 * PERIOD + 400.0);
                check(1'b0, "codes stopped");
            end
        join_any
        disable waiting;
    endtask

    task automatic go_to_sleep(input real phase);
        @(negedge clk);
        #(phase);
        sleep = 1'b1;
        settle_in_sleep();
    endtask

    // Sleep requested in a given cycle of one channel's frame, phase after
    // that cycle's falling edge
    task automatic sleep_in_cycle(input integer c, input integer position, input real phase);
        integer edges;
        edges = 0;
        do begin
            @(negedge clk);
            #1.1;
            edges = edges + 1;
        end while (frame_edge[c] != position && edges < 40);
        check(frame_edge[c] == position, $sformatf("channel %0d never at edge %0d", c, position));
        #(phase - 1.1);
        sleep = 1'b1;
        settle_in_sleep();
    endtask

    task automatic settle_in_sleep;
        fork : falling_asleep
            wait (run === 1'b0);
            begin
                #(40 * PERIOD);
                check(1'b0, "run did not fall in sleep");
            end
        join_any
        disable falling_asleep;

        // The bench sees the last frame close at the edge where run falls
        #1.5;
        check(frame_edge[0] < 0 && frame_edge[1] < 0, "run fell with a frame open");
        waking = 1'b0;
    endtask

    task automatic wake_up(input real phase);
        @(negedge clk);
        #(phase);
        sleep = 1'b0;
        note_wake();
    endtask

    // Sequence
    integer burst [0:11] = '{3, 1, 40, 2, 5, 1, 7, 4, 2, 3, 6, 1};
    real    sleep_phase [0:4] = '{0.01, 1.5, 3.2, 4.7, 6.2};
    real    request_phase [0:4] = '{1.3, 2.6, 3.9, 5.2, 6.1};
    integer i;
    integer c;
    integer position;

    initial begin
        vin[0]    = 123.37;
        vin[1]    = -87.61;
        offset[0] = 2.3;
        offset[1] = -1.7;
        for (i = 0; i < 2; i = i + 1) begin
            worst_delay[i] = 0.0;
            lead_count[i] = 0;
            after_wake[i] = 1'b0;
            have_last[i]  = 1'b0;
            last_pn[i]    = 1'b0;
            first_seen[i] = 1'b0;
        end
        for (i = 0; i < 4; i = i + 1)
            wake_pn_count[i] = 0;
        clear_frames();

        // Start from reset
        #0.1;
        apply_reset(20.2);
        wait_codes(8);

        // Sleep and wake at different clock phases and burst lengths
        for (i = 0; i < 12; i = i + 1) begin
            go_to_sleep(sleep_phase[(i + 2) % 5]);
            #(150.0 + 37.0 * i);
            wake_up(sleep_phase[i % 5]);
            if (burst[i] * 2 > 6) begin
                wait_codes(2);
                vin[0] = vin[0] + 211.13 * (i % 2 ? 1 : -1);
                vin[1] = -vin[1] * 0.73 - 40.2;
                wait_codes(burst[i] * 2 - 2);
            end else begin
                wait_codes(burst[i] * 2);
            end
        end

        // Input beyond full scale in both directions
        vin[0] = 640.4;
        vin[1] = -700.2;
        wait_codes(8);
        vin[0] = -15.26;
        vin[1] = 301.9;
        wait_codes(4);

        // Sleep request shorter than a frame: one channel may skip a frame
        @(negedge clk);
        #2.0;
        sleep = 1'b1;
        #(5 * PERIOD);
        sleep = 1'b0;
        wait_codes(6);

        // Sleep requested in every cycle of A's frame and of B's, with the
        // input held so that each first code after wake must equal the last
        // one before sleep
        vin[0] = 123.37;
        vin[1] = -87.61;
        wait_codes(4);
        for (c = 0; c < 2; c = c + 1) begin
            for (position = 0; position < 16; position = position + 1) begin
                sleep_in_cycle(c, position, request_phase[position % 5]);
                #(120.0 + 11.0 * position);
                wake_up(sleep_phase[(position + c) % 5]);
                wait_codes(4);
                check(!after_wake[0] && !after_wake[1],
                      $sformatf("no code after the wake from edge %0d of channel %0d", position, c));
            end
        end

        // Reset with sleep held high, taken while both channels run and in
        // sleep, and released while clk is low and while it is high
        for (i = 0; i < 4; i = i + 1) begin
            @(negedge clk);
            #2.0;
            sleep = 1'b1;
            if (i % 2)
                settle_in_sleep();
            else
                #(3 * PERIOD + 0.7 * i);
            reset_in_sleep(i < 2 ? 1.0 : PERIOD / 2 + 1.0);
            wake_up(sleep_phase[i]);
            wait_codes(4);
            check(!after_wake[0] && !after_wake[1], "no code after the wake from a reset in sleep");
        end

        // Reset in the middle of a frame restarts as a wake with pn 0
        #3.3;
        apply_reset(13.0);
        wait_codes(6);
        go_to_sleep(0.8);
        #300.0;
        wake_up(0.01);
        wait_codes(6);

        // Coverage
        check(lead_count[0] > 0 && lead_count[1] > 0,
              $sformatf("leads A %0d, B %0d", lead_count[0], lead_count[1]));
        check(wake_pn_count[0] > 0 && wake_pn_count[1] > 0 && wake_pn_count[2] > 0 && wake_pn_count[3] > 0,
              $sformatf("wake pn A0 %0d A1 %0d B0 %0d B1 %0d",
                        wake_pn_count[0], wake_pn_count[1], wake_pn_count[2], wake_pn_count[3]));
        check(chopper_longest >= 40, $sformatf("only %0d chopper bits in one burst", chopper_longest));

        $display("wakes %0d, codes %0d, leads A %0d B %0d, wake pn A0 %0d A1 %0d B0 %0d B1 %0d",
                 wakes, codes, lead_count[0], lead_count[1],
                 wake_pn_count[0], wake_pn_count[1], wake_pn_count[2], wake_pn_count[3]);
        $display("first code after wake at most %0.2f ns (lead), %0.2f ns (other)",
                 worst_delay[0], worst_delay[1]);
        $display("failures = %0d", fails);
        $display("reset_unknown_outputs = %0d", unknown_edges);
        $display("%0d passed, %0d failed", passes, fails);

        // vvp -N exits on $stop with status 1; a plain vvp goes on to $fatal.
        if (fails != 0) begin
            $stop(0);
            $fatal(1);
        end
        $finish(0);
    end

endmodule
