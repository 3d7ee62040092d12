# Open outputs and parasitic annotation

The STA step of `flow/seqflow.sh` fails when a driver has no parasitics, so that a SPEF that does
not match the netlist cannot pass. On the first routed netlists `report_parasitic_annotation`
listed three unannotated drivers: the unused sum of a half adder, the output of a dummy load that
the clock tree builder had added, and the unused side of the tie cell. None of them drives a load,
so the extractor wrote no net for them.

An unannotated driver is now accepted only when its pin has no net, or a net with no load pin and
no port. Each listed driver must be read, and a partly annotated driver still fails. A copy of the
routed SPEF with one loaded net removed fails with the name of its driver.
