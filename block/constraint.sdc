# ----------------------------------------------------------------------------
# constraint.sdc    relaxed virtual clock of the phase block
# ----------------------------------------------------------------------------
# The block only proves placement and routing, so a loose period keeps the
# resizer from touching the chains.
create_clock -name vclk -period 20.0

set_input_delay  0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
