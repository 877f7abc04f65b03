Pair before and after the merge of its parallel devices

.include pair.spice
Vcc vcc 0 2.5
Vbias bias 0 2.0
Vin in 0 pulse(0 2.5 100p 50p 50p 400p 1n)
Xpair in bias out vcc 0 pair

.control
set num_threads=1
op
print i(vcc) v(out)
tran 2p 2n
meas tran out_low min v(out) from=0.2n to=0.6n
meas tran out_fall when v(out)=2.45 fall=1
meas tran out_high max v(out) from=0.6n to=1.1n
.endc
.end
