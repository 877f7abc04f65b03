The first reset test printed reset_unknown = 10. Its rst_n started at 0 at time zero, and a flip-flop with an asynchronous reset written as always_ff @(negedge rst_n) acts only on a falling edge, so nothing was reset until the first REF edge and every output was X at the first sample. The test now starts rst_n unknown and pulls it low at 0.5 ns, as a power-on reset does, and prints reset_unknown = 0 with samples in reset and after its release.
