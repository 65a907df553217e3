`timescale 1ns / 1ps

// Ready timer for the reference wake-up. EN is brought into the CLK32K domain
// by a two flip-flop synchroniser, and a small counter then waits for the
// strapped number of clock periods before READY is set. READY rises between
// CYCLES and CYCLES + 2 periods after EN rises and stays high until EN falls.
// Because the synchroniser alone takes two edges, CYCLES below 2 acts as 2.
module ready_timer (
    input  logic       CLK32K,
    input  logic       EN,
    input  logic       RST_N,
    input  logic [4:0] CYCLES,
    output logic       READY
);

    logic       clear_n;
    logic [1:0] sync;
    logic [4:0] count;

    // EN is used as an asynchronous clear together with RST_N, so an EN low
    // pulse shorter than a clock period still restarts the count.
    assign clear_n = EN & RST_N;

    always_ff @(posedge CLK32K or negedge clear_n) begin
        if (!clear_n) begin
            sync  <= 2'b00;
            count <= 5'd0;
            READY <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            // Counting starts on the third edge after EN, hence the offset.
            if (sync[1] && !READY) begin
                count <= count + 5'd1;
                if (count + 6'd2 >= CYCLES)
                    READY <= 1'b1;
            end
        end
    end

endmodule
