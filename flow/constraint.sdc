# Test logic timing constraints
current_design ulurx_test

# Clock
# The period is the shortest ckout cycle during a downward code step (2500 ps less the
# 177.5 ps cold-corner step, less 50 ps of jitter). The low phase is the shortest ck_dl
# pulse that the delay line is held to (1000 ps) less the same jitter, and the
# half-cycle paths from the q1 capture register and from q2 see it.
set clk_period 2.25
create_clock -name ckout -period $clk_period -waveform {0 1.3} [get_ports ckout]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port groups
set code_outputs [get_ports {dcode[*] vcode[*]}]
set tester_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni {q1 q2}} {
    lappend tester_inputs $port
  }
}
set tester_outputs {}
foreach port [all_outputs] {
  if {![string match {[dv]code*} [get_name $port]]} {
    lappend tester_outputs $port
  }
}

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Sampler outputs
# q1 changes up to 900 ps after ckout rises and q2 up to 900 ps after it falls,
# which is the specification's clock-to-Q limit.
set_input_delay -clock ckout -max 0.9 [get_ports q1]
set_input_delay -clock ckout -min 0.1 [get_ports q1]
set_input_delay -clock ckout -clock_fall -max 0.9 [get_ports q2]
set_input_delay -clock ckout -clock_fall -min 0.1 [get_ports q2]

# Code outputs
# The codes must settle 1.2 ns after ckout rises, that is 2.25 - 1.2 = 1.05 ns
# ahead of the next rising edge.
set_output_delay -clock ckout -max [expr {$clk_period - 1.2}] $code_outputs
set_output_delay -clock ckout -min 0 $code_outputs

# Tester ports
# The commands and rst_n are static while a scan runs. rst_n drives the registers'
# asynchronous pins, so its delay sets their recovery and removal checks.
set_input_delay -clock ckout -max [expr {0.2 * $clk_period}] $tester_inputs
set_input_delay -clock ckout -min 0 $tester_inputs
set_output_delay -clock ckout -max [expr {0.2 * $clk_period}] $tester_outputs
set_output_delay -clock ckout -min 0 $tester_outputs
