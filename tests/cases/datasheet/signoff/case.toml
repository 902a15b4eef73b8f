# a cut-down cml_la configuration for the datasheet tests, read and never run; the numbers in run/ are
# from signoff run signoff/cml_la.toml at commit e9ade33, stage1_cin's from the cin_ff that its
# stage1_ac printed before the row existed
include = "signoff/case.limits.toml"

[[cell]]
name = "cml_stage1"
ports = "inp inn outp outn vtail vdd vss"

[[cell]]
name = "spiral"
ports = "LA LB sub"

[[spec]]
name = "stage1_tail_vds"
figure = "stage1_op.tail_vds"
min = 0.1
unit = "V"
cell = "cml_stage1"
about = "drain-source voltage of stage 1's tail in the chain, input at the chain's own output level"

[[spec]]
name = "stage1_cin"
figure = "stage1_ac.cin_ff"
max = 150
unit = "fF"
cell = "cml_stage1"
about = "stage 1's input capacitance per side at 1 GHz in the chain, at the chain's own input level (its output common mode)"

[[spec]]
name = "stage1_bw_ratio"
figure = "stage1_ac.bw_ratio"
min = 1.5
cell = "cml_stage1"
about = "bandwidth of stage 1 into stage 2 over that with every spiral of the chain shorted"
stretch = true
