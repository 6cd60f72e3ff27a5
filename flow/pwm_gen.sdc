# pwm_gen: timing constraints

# clock: 32 MHz slot clock from the channel's kit clock buffer (clkbuf_4 beside the block)
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
# the microcontroller clock's cycle jitter is not known: an allowance
set jitter 0.2
set_clock_uncertainty -setup $jitter [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate: 5% on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# d: the comparators decide after the strobe clkc, which the block launches from the falling edge
#   clkc_path: falling clk edge at the port to clkc at the port (tree, flop, output buffer), rising:
#              1.76 ns at slow routed (notes/flow-code-capture.md); checked by clkc's output delay
#   strobe_buf: the strobe's kit clkbuf_4 beside the block into 8 comparator clock inputs (about
#               20 fF each by their gates' W*L) and the line's 40 fF, 0.25 pF: 1.31 ns at
#               ss_n40C_1v60 (Liberty table), 1.38 ns with the derate
#   decide: CLKC at 50% at the comparators to the receiver's output, 1 mV overdrive, slow corner,
#           worst of comparators 0, 3, 4, 7 (decide bench, notes/quant-decision-time.md); its end,
#           the receiver buf_1, is counted again by the driving cell below (conservative, ~0.2 ns)
set clkc_path 2.0
set strobe_buf 1.4
set decide 1.91
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {d[*]}]
set_input_delay -clock clk -clock_fall -max [expr {$clkc_path + $strobe_buf + $decide}] [get_ports {d[*]}]
# the comparators' latches hold d from one strobe to the next: no change before the falling edge
set_input_delay -clock clk -clock_fall -min 0 [get_ports {d[*]}]

# en: asynchronous. Its fall clears every flop at once; its release passes two synchronising flops,
# and every other flop leaves its clear with D equal to its cleared value (held by en_sync low), so
# the release needs no recovery bound. The fall's buffer tree reaches every clear within 5 ns.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports en]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# outputs: kit cells beside the block take them (classd.spice: clkbuf_4 on clkc; buf_4 and inv_4
# on each leg; buf_2 and inv_2 on rst), each with 2 fF of wire
set_load 0.004 [get_ports clkc]
set_load 0.013 [get_ports {pwm_p pwm_n}]
set_load 0.008 [get_ports rst]
# clkc reaches its port within clkc_path of the falling edge, as d's input delay assumes (the
# jitter, which the check subtracts, is given back: d and the strobe leave on the same edge)
set_output_delay -clock clk -clock_fall -max [expr {$period - $clkc_path - $jitter}] [get_ports clkc]
set_output_delay -clock clk -clock_fall -min 0 [get_ports clkc]
# pwm_p, pwm_n, rst: no register outside takes them; the block's clock-to-output is held within
# 3 ns, a tenth of the slot from the capture edge to the bridge edge (architecture: 1.5 slots from
# strobe to bridge edge), the rest left to the drivers, level shifters, dead time and bridge
set_output_delay -clock clk -max [expr {$period - 3.0}] [get_ports {pwm_p pwm_n rst}]
set_output_delay -clock clk -min 0 [get_ports {pwm_p pwm_n rst}]
