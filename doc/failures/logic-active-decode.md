The DIV domain clears its missing-REF flag when it sees that the REF domain has gone back to its wait. ctrl passed that fact across as a decode of the 4-bit state register, straight into the DIV domain's two-flop synchroniser. When several state bits change on one REF edge (COUNT to DECIDE is 0011 to 0100, DECIDE to SETTLE is 0100 to 0010) the decode can pass through IDLE or WAIT for the skew between the bits, and a DIV edge in that pulse could clear the missing-REF flag before the REF domain had restarted on it, so a search window that REF missed could be used.

The decode is now registered in the REF domain and crosses from that flop, one REF cycle later. The DIV domain still clears the flag only after the REF domain is in its wait, and the 160-cycle wait leaves ample time for the extra cycle. ref_stop and ref_stop_in_search passed in `make logic` on commit a48e642, with the same lock and restart times as on commit d949b9b.
