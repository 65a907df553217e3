`timescale 1ns / 1ps

// Self-checking testbench of the ready timer against its own timing rule
module ready_timer_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;

    logic       CLK32K = 1'b0;
    logic       EN = 1'b0;
    logic       RST_N = 1'b0;
    logic [4:0] CYCLES = 5'd17;
    logic       READY;

    int    failures = 0;
    int    rises = 0;
    string case_name = "power-up";

    ready_timer dut (.*);

    always #(PERIOD / 2.0) CLK32K = ~CLK32K;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t, %s: %s", $realtime, case_name, what);
    endtask

    // reference model
    // READY is due between CYCLES and CYCLES + 1 periods after EN and RST_N
    // are both high, with CYCLES below 2 taken as 2, and is low otherwise.
    logic    armed = 1'b0;
    realtime armed_at = 0.0;

    function automatic real due_periods();
        return (CYCLES < 5'd2) ? 2.0 : real'(CYCLES);
    endfunction

    always @(EN, RST_N) begin
        if (EN === 1'b1 && RST_N === 1'b1) begin
            if (!armed) begin
                armed = 1'b1;
                armed_at = $realtime;
            end
        end else begin
            armed = 1'b0;
        end
    end

    // rise inside the window
    always @(posedge READY) begin
        real periods;

        periods = ($realtime - armed_at) / PERIOD;
        rises++;
        if (READY !== 1'b1)
            fail($sformatf("READY went to %b", READY));
        else if (!armed)
            fail("READY rose while EN or RST_N is low");
        else if (periods < due_periods() || periods > due_periods() + 1.0)
            fail($sformatf("READY rose %.4f periods after EN, expected %.0f to %.0f",
                           periods, due_periods(), due_periods() + 1.0));
    end

    // fall only when cleared
    always @(negedge READY) begin
        if (READY !== 1'b0)
            fail($sformatf("READY went to %b", READY));
        else if (armed)
            fail("READY fell while EN and RST_N are high");
    end

    // The stimulus keeps every EN and RST_N fall clear of clock edges, so a
    // READY still high 1 ps later would be waiting for a clock edge.
    always @(negedge EN or negedge RST_N) begin
        #0.001;
        if (READY !== 1'b0)
            fail($sformatf("READY is %b 1 ps after EN or RST_N fell", READY));
    end

    // late rise
    task automatic check_deadline(input realtime stamp);
        #((due_periods() + 1.0) * PERIOD + 1.0);
        if (armed && armed_at == stamp && READY !== 1'b1)
            fail($sformatf("READY is %b more than %.0f periods after EN",
                           READY, due_periods() + 1.0));
    endtask

    always @(posedge armed)
        fork
            check_deadline(armed_at);
        join_none

    // stimulus helpers
    task automatic to_phase(input real phase);
        @(posedge CLK32K);
        #(phase * PERIOD);
    endtask

    task automatic wait_periods(input real periods);
        #(periods * PERIOD);
    endtask

    task automatic wake_up(input real phase);
        to_phase(phase);
        EN = 1'b1;
        wait_periods(due_periods() + 2.0);
    endtask

    task automatic sleep();
        to_phase(0.6);
        EN = 1'b0;
        wait_periods(2.0);
    endtask

    // cases
    int  cycle_values[5] = '{0, 1, 2, 17, 31};
    real rise_phases[7] = '{0.001, 0.1, 0.3, 0.5, 0.7, 0.9, 0.999};
    real pulse_phases[4] = '{0.02, 0.2, 0.8, 0.9};
    real pulse_widths[4] = '{0.95, 0.5, 0.5, 0.15};

    initial begin
        $timeformat(-6, 3, " us", 12);

        repeat (2) @(posedge CLK32K);
        #(0.4 * PERIOD);
        RST_N = 1'b1;
        wait_periods(2.0);

        foreach (cycle_values[c]) begin
            CYCLES = cycle_values[c];

            // EN rise at each phase
            foreach (rise_phases[p]) begin
                case_name = $sformatf("CYCLES %0d, EN rise at phase %.3f", CYCLES, rise_phases[p]);
                wake_up(rise_phases[p]);
                sleep();
            end

            // short EN low after READY, with and without a clock edge inside
            foreach (pulse_phases[p]) begin
                case_name = $sformatf("CYCLES %0d, EN low for %.2f period at phase %.2f",
                                      CYCLES, pulse_widths[p], pulse_phases[p]);
                wake_up(0.4);
                to_phase(pulse_phases[p]);
                EN = 1'b0;
                wait_periods(pulse_widths[p]);
                EN = 1'b1;
                wait_periods(due_periods() + 2.0);
                sleep();
            end

            // short EN low mid-count
            case_name = $sformatf("CYCLES %0d, EN low for 0.3 period mid-count", CYCLES);
            to_phase(0.25);
            EN = 1'b1;
            wait_periods(1.5);
            EN = 1'b0;
            wait_periods(0.3);
            EN = 1'b1;
            wait_periods(due_periods() + 2.0);
            sleep();

            // EN falls mid-count
            case_name = $sformatf("CYCLES %0d, EN falls mid-count", CYCLES);
            to_phase(0.35);
            EN = 1'b1;
            wait_periods(due_periods() - 0.5);
            EN = 1'b0;
            wait_periods(3.0);
            wake_up(0.35);
            sleep();

            // RST_N low mid-count, briefly and for longer
            case_name = $sformatf("CYCLES %0d, RST_N low for 0.4 period mid-count", CYCLES);
            to_phase(0.15);
            EN = 1'b1;
            wait_periods(due_periods() - 0.5);
            RST_N = 1'b0;
            wait_periods(0.4);
            RST_N = 1'b1;
            wait_periods(due_periods() + 2.0);

            case_name = $sformatf("CYCLES %0d, RST_N low for 3 periods mid-count", CYCLES);
            to_phase(0.45);
            EN = 1'b0;
            wait_periods(1.0);
            EN = 1'b1;
            wait_periods(1.5);
            RST_N = 1'b0;
            wait_periods(3.0);
            RST_N = 1'b1;
            wait_periods(due_periods() + 2.0);

            // RST_N low with READY high
            case_name = $sformatf("CYCLES %0d, RST_N low with READY high", CYCLES);
            to_phase(0.65);
            RST_N = 1'b0;
            wait_periods(0.2);
            RST_N = 1'b1;
            wait_periods(due_periods() + 2.0);
            sleep();
        end

        $display("READY rose %0d times", rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
