# gemsa_seq at 10 MHz
current_design gemsa_seq

create_clock -name clk -period 100.0 [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set asynchronous [get_ports {CODE[*] PD RST_N REFRESH}]
set switches [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
# Each output drives a block's input inverter through 1 kohm
set_load 0.010 $switches

# The asynchronous inputs are sampled by two flops inside, so only their spread matters. The
# 0 ns input delay gives them a clock so that a 10 ns bound can hold, which keeps the skew
# between CODE bits at the first flops far below the period that the two samples span.
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 10.0 -from $asynchronous -ignore_clock_latency
set_false_path -hold -from $asynchronous

# The phases are whole cycles apart, which is what gives break-before-make, so the switch
# drives must settle within 20 ns of the edge: a fifth of the period.
set_output_delay 80.0 -clock clk $switches
set_output_delay -min 0.0 -clock clk $switches
