# Slack units in the flow script

The first STA step of `flow/seqflow.sh` read the worst slacks with `sta::worst_slack_cmd`, which
returns seconds. Printed with three decimals, every slack came out as 0.000 at both corners, which
would have met the slack rows whatever the timing was. The step now calls `sta::worst_slack -max`
and `-min`, which return the library's time unit (ns), and it fails when a slack is beyond
1e6 ns, which is what OpenSTA gives when no path is constrained. The committed flow reads
9.469 ns setup and 0.145 ns hold at the slow corner
(`signoff sim signoff/fujel.toml seqflow --corner tt`, routed netlist).
