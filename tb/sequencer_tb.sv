`timescale 1ns / 1ps

// Self-checking testbench of inswing_sequencer against a behavioural model

module sequencer_tb;

    localparam real PERIOD = 31.25;
    localparam real LAUNCH = 1.0;
    localparam int RANDOM_CYCLES = 20000;
    localparam int CYCLE_LIMIT = 30000;
    localparam int SHORTEST_LONG_PULSE = 64;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic enable = 1'b0;
    logic receiver_on, shifter_on, driver_on, clamp_off, ready;

    inswing_sequencer dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .receiver_on(receiver_on),
        .shifter_on (shifter_on),
        .driver_on  (driver_on),
        .clamp_off  (clamp_off),
        .ready      (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    // level counts the stages that are on; clocks_since_release saturates at
    // two, after which the register may move.
    int level = 0;
    int clocks_since_release = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            level <= 0;
            clocks_since_release <= 0;
        end else if (clocks_since_release < 2) begin
            clocks_since_release <= clocks_since_release + 1;
        end else if (enable) begin
            if (level < 4) level <= level + 1;
        end else begin
            if (level > 0) level <= level - 1;
        end

    function automatic logic [4:0] expected_outputs(int stages_on);
        return {stages_on >= 4, stages_on >= 4, stages_on >= 3, stages_on >= 2, stages_on >= 1};
    endfunction

    wire [4:0] outputs = {ready, clamp_off, driver_on, shifter_on, receiver_on};

    // Failures
    int failures = 0;
    bit checking = 1'b0;
    string output_names [5] = '{"receiver_on", "shifter_on", "driver_on", "clamp_off", "ready"};

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic compare(string where);
        logic [4:0] expected = expected_outputs(level);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (outputs[bit_index] !== expected[bit_index])
                fail($sformatf("%s is %b, model %b (%s, model level %0d, enable %b, rst_n %b)",
                               output_names[bit_index], outputs[bit_index], expected[bit_index],
                               where, level, enable, rst_n));
    endtask

    function automatic int stages_on(logic [4:0] value);
        case (value)
            5'b00000: return 0;
            5'b00001: return 1;
            5'b00011: return 2;
            5'b00111: return 3;
            5'b11111: return 4;
            default:  return -1;
        endcase
    endfunction

    // Comparison at mid-clock
    // Besides the model, the outputs must form a thermometer code and move by
    // at most one stage a clock, in the direction that enable asks for.
    int previous_stages = 0;
    bit reset_since_check = 1'b0;
    logic enable_at_edge = 1'b0;

    always @(posedge clk) enable_at_edge <= enable;

    always @(negedge clk) if (checking) begin
        int now;
        compare("mid-clock");
        now = stages_on(outputs);
        if (now < 0)
            fail($sformatf("outputs %b are not a thermometer code", outputs));
        else if (!reset_since_check) begin
            if (now > previous_stages + 1 || now < previous_stages - 1)
                fail($sformatf("outputs skipped from %0d to %0d stages", previous_stages, now));
            if (enable_at_edge === 1'b1 && now < previous_stages)
                fail("a stage turned off with enable high");
            if (enable_at_edge === 1'b0 && now > previous_stages)
                fail("a stage turned on with enable low");
        end
        if (now >= 0) previous_stages = now;
        reset_since_check = !rst_n;
    end

    always @(negedge rst_n) if (checking) begin
        reset_since_check = 1'b1;
        #0.1 compare("just after reset");
    end

    // Glitches
    // An output may change only at a clock edge or when reset is asserted,
    // and at most once in a time step.
    realtime last_clock_edge = -1.0;
    realtime last_reset_edge = -1.0;
    realtime last_change [5] = '{-1.0, -1.0, -1.0, -1.0, -1.0};

    always @(posedge clk) last_clock_edge = $realtime;
    always @(negedge rst_n) last_reset_edge = $realtime;

    for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : glitch_watch
        always @(outputs[bit_index]) if (checking) begin
            if ($realtime != last_clock_edge && $realtime != last_reset_edge)
                fail($sformatf("%s changed away from a clock or reset edge", output_names[bit_index]));
            if ($realtime == last_change[bit_index])
                fail($sformatf("%s changed twice in one time step", output_names[bit_index]));
            last_change[bit_index] = $realtime;
        end
    end

    // Coverage
    localparam int LONGEST_COUNTED = 16;
    int pulse_lengths [LONGEST_COUNTED + 2];
    int falls_at_level [4];
    int rises_at_level [4];
    int resets_at_level [2][5];
    int resets_in_release [2];
    int first_enable_edge [5];
    int short_enable_edge [5];
    int falls_in_release;
    int pulse_length = 0;
    logic enable_before = 1'b0;
    int edges_since_release = 0;
    int first_high_edge = 0;
    int receiver_edge = 0;
    int cycles = 0;

    // Clock-by-clock record
    // The model state is taken before it moves on this edge.
    always @(posedge clk) if (checking) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            fail("the run passed its cycle limit");
            finish_run();
        end
        if (rst_n) begin
            edges_since_release++;
            if (enable && first_high_edge == 0) first_high_edge = edges_since_release;
            if (!enable && first_high_edge > 0 && receiver_edge == 0) begin
                if (first_high_edge <= 4) begin
                    if (short_enable_edge[first_high_edge] == 0)
                        $display("enable high from clock %0d to clock %0d after release: no stage turned on",
                                 first_high_edge, edges_since_release - 1);
                    short_enable_edge[first_high_edge] += 1;
                end
                receiver_edge = -1;
            end
            if (!enable && enable_before && edges_since_release >= 2 && edges_since_release <= 3)
                falls_in_release++;
        end
        if (rst_n && clocks_since_release == 2) begin
            if (enable) pulse_length++;
            if (!enable && enable_before && pulse_length > 0) begin
                if (pulse_length <= LONGEST_COUNTED) pulse_lengths[pulse_length]++;
                else if (pulse_length >= SHORTEST_LONG_PULSE) pulse_lengths[LONGEST_COUNTED + 1]++;
            end
            if (!enable) pulse_length = 0;
            if (level > 0 && level < 4) begin
                if (!enable && enable_before) falls_at_level[level]++;
                if (enable && !enable_before) rises_at_level[level]++;
            end
        end else begin
            pulse_length = 0;
        end
        enable_before = enable;
    end

    always @(negedge rst_n) if (checking) begin
        if (clocks_since_release == 2) resets_at_level[enable === 1'b1][level]++;
        else resets_in_release[clocks_since_release]++;
    end

    always @(posedge rst_n) begin
        edges_since_release = 0;
        first_high_edge = 0;
        receiver_edge = 0;
    end

    // Start after reset release
    // Enable launched within two clocks of release may start the sequence
    // one clock late, never more. Enable already high at release waits for
    // the synchroniser. The first example of each case is printed.
    always @(negedge clk) if (checking && rst_n) begin
        if (receiver_on === 1'b1 && receiver_edge == 0 && first_high_edge > 0) begin
            receiver_edge = edges_since_release;
            if (first_high_edge <= 4) begin
                if (first_enable_edge[first_high_edge] == 0)
                    $display("enable first sampled high on clock %0d after release: receiver_on on clock %0d",
                             first_high_edge, receiver_edge);
                first_enable_edge[first_high_edge]++;
            end
            if (first_high_edge >= 2 && receiver_edge > first_high_edge + 1)
                fail($sformatf("sequence started on clock %0d after release, enable was sampled on clock %0d",
                               receiver_edge, first_high_edge));
            if (first_high_edge == 1 && receiver_edge > 3)
                fail($sformatf("sequence started on clock %0d after release with enable high at release",
                               receiver_edge));
        end
    end

    // Stimulus
    int seed = 1;

    function automatic int pick(int lowest, int highest);
        return lowest + $unsigned($random(seed)) % (highest - lowest + 1);
    endfunction

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    // enable is launched just after a clock edge, as from a register on the same clock
    task automatic launch(logic value);
        @(posedge clk);
        #(LAUNCH) enable = value;
    endtask

    task automatic pulse(int length, int gap);
        launch(1'b1);
        clocks(length - 1);
        launch(1'b0);
        clocks(gap);
    endtask

    // rst_n moves at a random point of the cycle, away from both clock edges
    task automatic assert_reset();
        @(posedge clk);
        #(pick(2000, 29000) / 1000.0) rst_n = 1'b0;
    endtask

    task automatic release_reset(int cycles_low);
        clocks(cycles_low);
        #(pick(2000, 29000) / 1000.0) rst_n = 1'b1;
    endtask

    task automatic reset(int cycles_low);
        assert_reset();
        release_reset(cycles_low);
    endtask

    // the same, called at a clock edge or just after a launch
    task automatic reset_in_cycle(int cycles_low);
        #(pick(2000, 27000) / 1000.0) rst_n = 1'b0;
        release_reset(cycles_low);
    endtask

    task automatic directed();
        // every pulse length, each from an empty register
        for (int length = 1; length <= LONGEST_COUNTED; length++) pulse(length, 6);
        pulse(SHORTEST_LONG_PULSE, 6);
        pulse(200, 6);

        // reversals while draining, at three, two and one stages on
        // (a pulse's gap leaves enable low for one clock more than it says)
        for (int gap = 0; gap <= 2; gap++) begin
            pulse(6, gap);
            pulse(6, 6);
        end

        // enable toggling every clock, and every two
        for (int step = 0; step < 12; step++) launch(step % 2 == 0);
        clocks(6);
        for (int step = 0; step < 12; step++) begin
            launch(step % 2 == 0);
            clocks(1);
        end
        clocks(6);

        // reset at every register value, filling and draining
        for (int stages = 0; stages <= 4; stages++) begin
            launch(1'b1);
            clocks(stages);
            reset_in_cycle(pick(1, 3));
            launch(1'b0);
            clocks(8);

            launch(1'b1);
            clocks(7);
            launch(1'b0);
            clocks(4 - stages);
            reset_in_cycle(pick(1, 3));
            clocks(8);
        end

        // reset again before the first and before the second clock after release
        assert_reset();
        clocks(2);
        #5 rst_n = 1'b1;
        #(pick(1000, 20000) / 1000.0) rst_n = 1'b0;
        clocks(2);
        #(pick(2000, 10000) / 1000.0) rst_n = 1'b1;
        clocks(1);
        #(pick(2000, 28000) / 1000.0) rst_n = 1'b0;
        release_reset(2);
        clocks(6);

        // enable high at release, and launched on each of the first four clocks after it
        launch(1'b1);
        reset(2);
        clocks(8);
        launch(1'b0);
        clocks(8);
        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            reset(2);
            clocks(edge_count - 1);
            pulse(8, 8);
        end

        // enable falling within two clocks of release, and a one-clock pulse there
        for (int edge_count = 1; edge_count <= 2; edge_count++) begin
            launch(1'b1);
            reset(2);
            clocks(edge_count - 1);
            launch(1'b0);
            clocks(8);
        end
        for (int edge_count = 1; edge_count <= 2; edge_count++) begin
            reset(2);
            clocks(edge_count - 1);
            pulse(1, 8);
        end
    endtask

    // Random traffic
    // Mostly short pulses and gaps, some packets, and a reset somewhere in
    // one segment of sixteen, after which enable may move at once.
    task automatic random_traffic();
        int spent = 0;
        logic value = 1'b0;
        while (spent < RANDOM_CYCLES) begin
            int hold;
            value = !value;
            if (value) hold = pick(0, 9) < 8 ? pick(1, 8) : pick(9, 150);
            else       hold = pick(0, 9) < 8 ? pick(1, 8) : pick(9, 40);
            launch(value);
            if (pick(0, 15) == 0) begin
                int into = pick(0, hold - 1);
                int low = pick(1, 4);
                int settle = pick(0, 3);
                clocks(into);
                reset_in_cycle(low);
                clocks(settle);
                spent += into + low + settle + 1;
            end else begin
                clocks(hold - 1);
            end
            spent += hold;
        end
    endtask

    task automatic coverage_holes();
        for (int length = 1; length <= LONGEST_COUNTED; length++)
            if (pulse_lengths[length] == 0) fail($sformatf("no enable pulse of %0d clocks", length));
        if (pulse_lengths[LONGEST_COUNTED + 1] == 0)
            fail($sformatf("no enable pulse of %0d clocks or more", SHORTEST_LONG_PULSE));
        for (int stages = 1; stages <= 3; stages++) begin
            if (falls_at_level[stages] == 0) fail($sformatf("no reversal down at %0d stages", stages));
            if (rises_at_level[stages] == 0) fail($sformatf("no reversal up at %0d stages", stages));
        end
        for (int stages = 0; stages <= 4; stages++)
            for (int high = 0; high <= 1; high++)
                if (resets_at_level[high][stages] == 0)
                    fail($sformatf("no reset at %0d stages with enable %0d", stages, high));
        for (int clock_count = 0; clock_count <= 1; clock_count++)
            if (resets_in_release[clock_count] == 0)
                fail($sformatf("no reset %0d clocks into release", clock_count));
        for (int edge_count = 1; edge_count <= 4; edge_count++)
            if (first_enable_edge[edge_count] == 0)
                fail($sformatf("no sequence with enable first high on clock %0d after release", edge_count));
        if (falls_in_release == 0) fail("no enable falling within two clocks of release");
    endtask

    task automatic finish_run();
        coverage_holes();
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #1 checking = 1'b1;
        rst_n = 1'b0;
        release_reset(2);
        clocks(4);
        directed();
        random_traffic();
        clocks(8);
        finish_run();
    end

endmodule
