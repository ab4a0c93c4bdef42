# ----------------------------------------------------------------------
# sg13g2_sdfbbp_1.tcl    Scan D flip-flop with active-low set and reset
# ----------------------------------------------------------------------

cell        sg13g2_sdfbbp_1
pins        {Q output Q_N output D input SCD input SCE input CLK input RESET_B input SET_B input}
clock_pins  {CLK}
function    {Q IQ Q_N IQN}
ff          {names {IQ IQN} next_state {(SCE*SCD)+(!SCE*D)} clocked_on CLK clear !RESET_B
             preset !SET_B clear_preset_var1 H clear_preset_var2 L}

# D and SCD take opposite values in every constraint trial, so a capture
# of the pin that SCE does not select is visible at the output
differ      {D SCD}

arcs {
    {related CLK     pin Q   type rising_edge sense non_unate when SCE sdf_cond {SCE == 1'b1}}
    {related CLK     pin Q   type rising_edge sense non_unate}
    {related RESET_B pin Q   type clear       sense positive_unate}
    {related SET_B   pin Q   type preset      sense negative_unate}
    {related CLK     pin Q_N type rising_edge sense non_unate when SCE sdf_cond {SCE == 1'b1}}
    {related CLK     pin Q_N type rising_edge sense non_unate}
    {related RESET_B pin Q_N type preset      sense negative_unate}
    {related SET_B   pin Q_N type clear       sense positive_unate}
}

# one table group an edge, so the edges of a pin can run in separate
# processes; the writer joins them into one timing group.
# An SCE table is the larger of its two side states (D low and SCD high,
# or the reverse), and it bends where the slower one changes; four
# rounds of refinement left it past the whole bound of 5 ps there, so
# its tables refine for up to eight rounds
constraints {
    {pin D   related CLK kind setup edges rise}
    {pin D   related CLK kind setup edges fall}
    {pin D   related CLK kind hold  edges rise}
    {pin D   related CLK kind hold  edges fall}
    {pin SCD related CLK kind setup edges rise}
    {pin SCD related CLK kind setup edges fall}
    {pin SCD related CLK kind hold  edges rise}
    {pin SCD related CLK kind hold  edges fall}
    {pin SCE related CLK kind setup edges rise rounds 8}
    {pin SCE related CLK kind setup edges fall rounds 8}
    {pin SCE related CLK kind hold  edges rise rounds 8}
    {pin SCE related CLK kind hold  edges fall rounds 8}
}

capacitance {D SCD SCE CLK RESET_B SET_B}
