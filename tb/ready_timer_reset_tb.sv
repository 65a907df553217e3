`timescale 1ns / 1ps

// Reset test of the ready timer: power-up with EN high and RST_N low
module ready_timer_reset_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;
    localparam real SAMPLE = 1000.0;

    logic       CLK32K = 1'b0;
    logic       EN = 1'b1;
    logic       RST_N;
    logic [4:0] CYCLES = 5'd17;
    logic       READY;

    int unknown_outputs = 0;
    int samples = 0;

    ready_timer dut (.*);

    always #(PERIOD / 2.0) CLK32K = ~CLK32K;

    // READY sampled every microsecond
    initial begin
        forever begin
            #SAMPLE;
            samples++;
            if ($isunknown(READY)) begin
                unknown_outputs++;
                $display("UNKNOWN at %t: READY is %b with RST_N %b", $realtime, READY, RST_N);
            end
        end
    end

    // power-up
    // RST_N is left unknown until 1 ns and then driven low, because a clear
    // present from time zero itself races the start of the flops' processes.
    initial begin
        $timeformat(-6, 3, " us", 12);

        #1.0;
        RST_N = 1'b0;

        #(3.5 * PERIOD);
        RST_N = 1'b1;
        #(22.0 * PERIOD);

        $display("READY sampled %0d times, READY is %b at the end", samples, READY);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
