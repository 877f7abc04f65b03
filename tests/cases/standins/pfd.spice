.subckt pfd REF DIV EN WIN1 WIN0 UP UPB DN DNB WIDE VDD VSS
Bref rs VSS V=V(REF)-V(VDD)/2
Bdiv ds VSS V=V(DIV)-V(VDD)/2
Ben es VSS V=V(EN)-V(VDD)/2
Bone hs VSS V=1
Azero [rs ds es hs] [dref ddiv den dhigh] slicer
Aup dhigh dref null dreset dup dupb dff
Adn dhigh ddiv null dreset ddn ddnb dff
Aboth [dup ddn] dboth resetand
Adisable den dnen inverter
Areset [dboth dnen] dreset resetor
Aout [dup dupb ddn ddnb] [UP UPB DN DNB] driver
Rwide WIDE VSS 1k
.model slicer adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model resetand d_and(rise_delay=250p fall_delay=20p)
.model resetor d_or(rise_delay=20p fall_delay=20p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends
