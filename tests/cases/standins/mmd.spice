.subckt mmd CKP CKN P3 P2 P1 P0 DIV MO2 MO3 MO4 IB1 IB2 IB3 IB4 IB5 VCC VDD VSS
Rbias1 IB1 VSS 20k
Rbias2 IB2 VSS 20k
Rbias3 IB3 VSS 20k
Rbias4 IB4 VSS 20k
Rbias5 IB5 VSS 20k
Bclock cks VSS V=V(CKP)-V(CKN)
Aslice [cks] [dclock] slicer

* Counters. The modulus comes from the deck parameter modulus, not from P3..P0.
Adiv dclock ddiv divider
Amark2 dclock dmark2 marker2
Amark3 dclock dmark3 marker3
Amark4 dclock dmark4 marker4
Aout [ddiv dmark2 dmark3 dmark4] [DIV MO2 MO3 MO4] driver
.model slicer adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model divider d_fdiv(div_factor={modulus} high_cycles={floor(modulus/2)} i_count=0 rise_delay=30p fall_delay=30p)
.model marker2 d_fdiv(div_factor={modulus} high_cycles=2 i_count={modulus-18} rise_delay=30p fall_delay=30p)
.model marker3 d_fdiv(div_factor={modulus} high_cycles=5 i_count={modulus-16} rise_delay=30p fall_delay=30p)
.model marker4 d_fdiv(div_factor={modulus} high_cycles=12 i_count={modulus-9} rise_delay=30p fall_delay=30p)
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends
