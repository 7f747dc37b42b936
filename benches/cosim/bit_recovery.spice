* The including deck must define .param vdd and the absolute path of the compiled RTL,
* for example .param bit_recovery_vvp="/path/to/build/rtl/bit_recovery.vvp"

.subckt bit_recovery_cosim clk rst_n qr qf data valid locked hold_r hold_f

* INPUT BRIDGES
* One threshold at vdd/2 and no unknown band, because an x on clk would give the
* negedge flops a second falling edge in Verilog
abridge_in [clk rst_n qr qf] [clk_d rst_n_d qr_d qf_d] bit_recovery_adc
.model bit_recovery_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1n fall_delay=1n

* RTL
* Ports follow the module's declaration order: inputs clk rst_n qr qf, then outputs
* data valid locked hold_r hold_f.
* A missing vvp file only prints "Unable to open input file" and ngspice still exits 0,
* so the including bench must check the file and count the valid strobes.
adut [clk_d rst_n_d qr_d qf_d] [data_d valid_d locked_d hold_r_d hold_f_d] bit_recovery_rtl
.model bit_recovery_rtl d_cosim simulation="ivlng" sim_args=[{bit_recovery_vvp}]

* OUTPUT BRIDGES
* 5 ns edges, as on the bench clock
abridge_out [data_d valid_d locked_d hold_r_d hold_f_d] [data valid locked hold_r hold_f]
+ bit_recovery_dac
.model bit_recovery_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=5n t_fall=5n

.ends bit_recovery_cosim
