`timescale 1ns / 1ps

// Reset test of inswing_sequencer from unknown state and inputs

module sequencer_reset_tb;

    localparam real PERIOD = 31.25;
    localparam int CHECKED_CLOCKS = 32;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic enable = 1'bx;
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

    wire [4:0] outputs = {ready, clamp_off, driver_on, shifter_on, receiver_on};
    string output_names [5] = '{"receiver_on", "shifter_on", "driver_on", "clamp_off", "ready"};

    int unknown_outputs = 0;
    int samples = 0;

    // Count the outputs that are X or Z in the middle of each of the clocks
    // that follow one reset assertion
    task automatic check_clocks(string phase);
        wait (rst_n === 1'b0);
        repeat (CHECKED_CLOCKS) begin
            @(negedge clk);
            samples++;
            for (int bit_index = 0; bit_index < 5; bit_index++)
                if ($isunknown(outputs[bit_index])) begin
                    unknown_outputs++;
                    $display("%0.3f ns, %s: %s is %b", $realtime, phase, output_names[bit_index],
                             outputs[bit_index]);
                end
        end
    endtask

    // Each phase asserts reset with enable unknown, holds it for four clocks,
    // makes enable low half a clock before release and releases it between
    // clock edges. A pulse of eight clocks follows.
    task automatic phase_stimulus();
        @(posedge clk);
        #7 rst_n = 1'b0;
        enable = 1'bx;
        repeat (4) @(posedge clk);
        #(PERIOD / 2 - 1) enable = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 enable = 1'b1;
        repeat (8) @(posedge clk);
        #1 enable = 1'b0;
    endtask

    initial begin
        // power-up: state, enable and rst_n unknown until reset
        fork
            phase_stimulus();
            check_clocks("power-up");
        join

        // reset in the middle of a wake-up, with enable going unknown
        @(posedge clk);
        #1 enable = 1'b1;
        repeat (2) @(posedge clk);
        fork
            phase_stimulus();
            check_clocks("reset in a wake-up");
        join

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
