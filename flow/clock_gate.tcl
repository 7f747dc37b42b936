# The acquisition gate is blackboxed in the reader and mapped here to the kit's latch gate,
# as rtl/synth.sh does, so that the flow times GATE against CLK.
techmap -map [file join [file dirname [info script]] .. rtl clock_gate_map.v]
hierarchy -top bit_recovery
