* ready timer through d_cosim, CYCLES = 17, on nodes clk32k, rst_n, en and ready
* The including deck defines the digital supply as the parameter vccd.

* Each bridge switches at one threshold. A gap between in_low and in_high gives
* X while an edge is in flight, and Icarus then counts every clock edge twice.
.model bridge_vccd adc_bridge in_low=0.9 in_high=0.9
.model bridge_en adc_bridge in_low=0.65 in_high=0.65
aclk [clk32k rst_n] [clk32k_d rst_n_d] bridge_vccd
aen [en] [en_d] bridge_en

* CYCLES strap
.model tie_high d_pullup
.model tie_low d_pulldown
ahigh one tie_high
alow zero tie_low

* ivlng takes inputs in port order, then outputs, vectors MSB first
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/ready_timer.vvp"]
atimer [clk32k_d en_d rst_n_d one zero zero zero one] [ready_d] timer
.model bridge_out dac_bridge out_low=0 out_high={vccd}
aready [ready_d] [ready] bridge_out
