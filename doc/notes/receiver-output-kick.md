# Receiver outputs kicked past the rails

The pin receivers in front of the sequencer (en_i, rst_i and above_i, each the output of a
sky130_fd_sc_hd__buf_1) carried none of the sequencer's own load. above_i fed only the XSPICE
bridge, which loads nothing, and en_i and rst_i only a few gates of the top cell. The output of a
buffer with no load is a bare drain node, and the fast edge of the buffer's inner stage couples
through the output devices' gate-drain capacitance into it. In the cycle runs at ss, above_i went
to -0.31 V and 1.92 V at its edges, and a pair of that buffer's PMOS set v_lv_max_v at ss with no
load: 1.930 V with a largest step of 0.05 ns and 1.908 V with 0.1 ns (pump core extracted, tree of
991abd1). The kick lasts less than 100 ps, so the peak had not converged even at 0.1 ns, and a 0.3
ns step stepped over it and read 1.826 V from another device.

The routed sequencer loads each of these nets with its own wire and the input pins behind it. These
loads are now in the top cell, from the wire capacitance of the flow's SPEF and the pin capacitance
of the tt Liberty: 3 fF on en_i, 11 fF on rst_i and 4 fF on above_i. With them the kick falls to
0.09 V at ss, and the worst 1.8 V pair at ss is a clock generator device (xm44) at 1.838, 1.831 and
1.826 V for largest steps of 0.05, 0.1 and 0.3 ns. The row's worst corner stays ff, where the p2
driver of the clock generator sets it and the loads change it by less than 1 mV.
