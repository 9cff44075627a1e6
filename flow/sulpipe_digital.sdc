# Constraints of sulpipe_digital (rtl/sulpipe_digital.sv), read by the stock OpenROAD flow
# (flow/config.mk) and by the sign-off timing of flow/sta.tcl. Times in ns, loads in pF.
# Clock phases, sampling instants and capture edges: sulpipe design description, section Timing,
# and the header of rtl/sulpipe_digital.sv.

current_design sulpipe_digital

# ---- clocks -----------------------------------------------------------------------------------
# Two non-overlapping phases of one 100 ns period: PHI1 high 0..45 ns, PHI2 high 50..95 ns.
set period 100.0
create_clock -name PHI1 -period $period -waveform {0 45}  [get_ports phi1]
create_clock -name PHI2 -period $period -waveform {50 95} [get_ports phi2]
# Both phases come from one clock generator and one period, so their paths are timed against each
# other (no clock groups). Uncertainty: jitter and phase error of the generator's edges.
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
# The clock generator's phases have 0.5 ns edges (design description, section Timing).
set_input_transition 0.5 [get_ports {phi1 phi2}]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The clock gates (a latch transparent while its phase is low, ANDed with the phase) are timed by
# OpenSTA's inferred clock-gating checks on the AND gates (setup before the phase rises, hold after
# it falls) and by the latches' own setup to the phase's rising edge. No margin beyond the uncertainty.

# ---- derates: 5 % early and late, on cells and nets -----------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- drive and load ------------------------------------------------------------------------------
set raw_odd  [get_ports {raw[12] raw[11] raw[8] raw[7] raw[4] raw[3]}]
set raw_even [get_ports {raw[10] raw[9] raw[6] raw[5] raw[2] raw[1] raw[0]}]
set data_out [get_ports {dout[*] oor dvalid}]
# The raw bits and EN come from the converter's own logic-level drivers; a small buffer's drive.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {raw[*] en}]
# The user's logic: a few gate inputs and a short wire, 20 fF on every output.
set_load 0.02 [all_outputs]
# The cells' own limit (default_max_transition of the sky130_fd_sc_hd Liberty), stated for the flow.
set_max_transition 1.5 [current_design]

source /opt/signoff/sdc.tcl

# ---- raw decisions -------------------------------------------------------------------------------
# A stage's decision bits change about 1 ns after its sampling phase falls (the comparator clock
# rises 0.55 to 0.93 ns after the early phase falls, and the early phase falls about 1 ns ahead of
# its phase), and hold until the next decision a period later. They are captured on the next rise
# of the same phase, >= 50 ns later. So each bit is an input of the phase that launches it, from
# that phase's falling edge:
#   max 10 ns: the ~1 ns seen plus a comparator's slow regeneration near its threshold and the SR
#              latch; the capture is still 45 ns later;
#   min -1 ns: the comparator clock can rise before its phase falls, so a bit may change up to
#              about 1 ns ahead of that fall; the previous capture edge is 44 ns earlier.
# Odd stages (S1, S3, S5) sample on PHI1, even stages and the flash on PHI2.
set_input_delay {*}[at_mean_arrival PHI1] -clock_fall -max 10.0 $raw_odd
set_input_delay {*}[at_mean_arrival PHI1] -clock_fall -min -1.0 $raw_odd
set_input_delay {*}[at_mean_arrival PHI2] -clock_fall -max 10.0 $raw_even
set_input_delay {*}[at_mean_arrival PHI2] -clock_fall -min -1.0 $raw_even

# ---- outputs -------------------------------------------------------------------------------------
# DOUT, OOR and DVALID are launched on (gated) PHI1 rising and read mid-period by the user's logic:
# they must be settled 50 ns before the next PHI1 rise (max 50), and may change from the PHI1 rise
# that launches them on (min 0).
set_output_delay {*}[at_mean_arrival PHI1] -max 50.0 $data_out
set_output_delay {*}[at_mean_arrival PHI1] -min 0.0  $data_out

# ---- asynchronous EN and FASTCHG -----------------------------------------------------------------
# EN is asynchronous to both phases. It clears the EN synchroniser, the wake sequencer's flops and
# the correction pipe with DOUT and OOR (their only asynchronous clear or set), and gates FASTCHG.
# It is given to PHI1, the synchroniser's clock, with a zero delay so that every endpoint has a
# clock, and then bounded: 5 ns (the gap between the phases) from the pin to every clear pin (their
# recovery checks) and to FASTCHG. Removal and hold are not checked: the synchroniser takes a rise
# of EN at any instant (one more period at most), and the gated clocks of the sequencer and the pipe
# are stopped whenever EN rises (header of rtl/sulpipe_digital.sv, Sleep).
set_input_delay 0.0 -clock PHI1 [get_ports en]
# Exception: the bound replaces EN's clocked checks; matches EN to every clear and set pin (synchroniser, sequencer, correction pipe, DOUT, OOR) and FASTCHG.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
# Exception: EN's removal and hold checks are false (asynchronous input, reasons above).
set_false_path -hold -from [get_ports en]

# FASTCHG drives the bias block's fast-charge switch, which has no clock. Its output delay is zero
# (it must settle within the period of the PHI1 edge that sets DONE, and may change from that edge
# on); the bound below tightens it to 10 ns from that PHI1 edge. EN's 5 ns bound (above, -from,
# which takes precedence) covers EN to FASTCHG.
set_output_delay {*}[at_mean_arrival PHI1] -max 0.0 [get_ports fastchg]
set_output_delay {*}[at_mean_arrival PHI1] -min 0.0 [get_ports fastchg]
# Exception: a bound on the path from DONE's flop to FASTCHG.
set_max_delay 10.0 -to [get_ports fastchg]
