The first vcodiv model held its phase node at zero for the operating point under `analysis("static")`. This worked in a bare model deck, but in the open-loop deck with the PFD, pulse generator and filter transistors at typical, ngspice stopped with a singular matrix at the phase node and the operating point failed. The flag is not raised in every operating point that ngspice solves through OSDI, so the node was left as a pure integrator with nothing to fix its DC value. The node is now held at zero while `$abstime` is zero and integrates the frequency offset from the first time step on. The same open-loop model deck then solved its operating point and matched the transistor DIV period and edge phases (typical, model run at the lock voltage).
