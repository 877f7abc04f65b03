Resistor chain before and after the merge of its series segments

.include chain.spice
Vtop top 0 1
Vtap tap 0 0
Vbot bot 0 0.5
Xchain top tap bot 0 chain

.control
set num_threads=1
op
print i(vtop) i(vtap) i(vbot)
.endc
.end
