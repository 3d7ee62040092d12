# Clock generator first cut

- Power-down leakage at ff and 85 C was 4.0 uA, because a pfet_01v8 of L = 0.15 um leaks about
  57 nA/um there and the drivers held about 100 um of PMOS off. Every short-channel PMOS is now a
  pfet_01v8_hvt, with the drivers 1.5 times wider, and the stopped current is 0.27 uA.
- The rising boost margin at ff was 1.2 ns, because one sense chain set both the non-overlap and the
  boost rise. Two stages now set the non-overlap and four more feed the boost gate (1.48 ns at ff).
- The RC stop timers (res_high_po into cap_mim_m3_1) move by about 1.7 times from ff to ss, because
  the kit moves R and C together. At L = 200 um the ff timer fired 1 ns from cutting a normal p1,
  and L = 250 um leaves about 3.5 ns.
- Open-ended measures past the last pulse failed and voided runs. The bench now counts crossings
  with vector operations, bounded by the last edge that exists.
