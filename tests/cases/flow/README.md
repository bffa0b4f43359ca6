# Flow report excerpts

These files are hand-written, not saved from a run. Each one follows the format of a file from
the run `signoff sim signoff/temra.toml flow --out build/flow` of commit c23e68d (ORFS under
$FLOW_HOME on sky130hd, OpenROAD 26Q2, Yosys 0.69), and its values are picked for the cases in
tests/flow.test.

| files | format of |
|---|---|
| timing*.rpt | timing.rpt from the timing session of flow/run.tcl, a `corner NAME CHECK` line before each `report_checks -format slack_only -digits 3` |
| route*.log | the detailed router's and antenna checker's lines of 5_2_route.log |
| final*.sdc | 6_final.sdc as write_sdc gives it, cut down to one port of each kind |
