# Nets of the proof. Each net is driven by the arc's cell in place of its own
# driver, and each load pin carries the receiver named here, a cell and one of
# its input pins, in the order of the net file's load pins. Generated nets keep
# the cells they were laid out with. CI runs the nets marked sample, and the
# whole study runs them all. Routed lengths are from the flow's 6_final.def,
# read by tests/cases/gcd/make_cases.py: net197 594 um (the longest), net152
# 280 um, clknet_2_1__leaf_clk 176 um, net242 118 um and net277 112 um. CI takes
# net152, the second longest, for its five receivers. Routed nets take inverters and buffers at most
# pins and at most one stacked cell, since a stacked receiver is solved from its
# devices and costs the engine about ten times as much. The generated nets carry
# the stacked receivers.

seed = 28
receiver_load = 5e-15

[[net]]
name = "lumped"
kind = "lumped"
sample = true
capacitance = 10e-15
receivers = ["inv_2/A"]

[[net]]
name = "n1000"
kind = "generated"
sample = true

[[net]]
name = "clknet_2_1__leaf_clk"
kind = "routed"
sample = true
receivers = ["inv_2/A", "inv_2/A", "inv_2/A", "inv_2/A", "nand3_1/A",
             "inv_2/A", "inv_2/A", "inv_2/A", "inv_2/A", "inv_2/A"]

[[net]]
name = "net197"
kind = "routed"
receivers = ["inv_2/A", "buf_8/A", "inv_2/A", "inv_2/A", "inv_2/A", "inv_2/A", "inv_2/A", "buf_8/A",
             "inv_2/A", "inv_2/A", "inv_2/A", "inv_2/A", "buf_8/A", "inv_2/A", "inv_2/A", "inv_2/A"]

[[net]]
name = "n020"
kind = "generated"

[[net]]
name = "n050"
kind = "generated"

[[net]]
name = "n100"
kind = "generated"

[[net]]
name = "n200"
kind = "generated"

[[net]]
name = "n500"
kind = "generated"

[[net]]
name = "n2000"
kind = "generated"

[[net]]
name = "net242"
kind = "routed"
receivers = ["inv_2/A", "inv_2/A", "o21ai_2/B1", "buf_8/A", "inv_2/A", "inv_2/A", "inv_2/A", "inv_2/A"]

[[net]]
name = "net277"
kind = "routed"
receivers = ["inv_2/A", "nand3_1/C", "buf_8/A", "inv_2/A", "inv_2/A", "inv_2/A"]

[[net]]
name = "net152"
kind = "routed"
sample = true
receivers = ["inv_2/A", "inv_2/A", "inv_2/A", "a21oi_2/B1", "inv_2/A"]

[[net]]
name = "_119___011_"
kind = "routed"
receivers = ["inv_2/A", "inv_2/A", "buf_8/A", "a21oi_2/A1", "inv_2/A"]
