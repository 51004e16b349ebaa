# Generated nets: a driver, one to four receivers and a trunk between them.
# Receivers sit at equal steps along the trunk, the first at its far end.
# Risers from the pins to the trunk are on met2, over the met1 rails.

[[net]]
name = "hd_n020"
library = "sky130_fd_sc_hd"
driver = "inv_2"
receivers = ["inv_2/A"]
length = 20.0
trunk_layer = "met1"
riser_layer = "met2"

[[net]]
name = "hd_n050"
library = "sky130_fd_sc_hd"
driver = "inv_2"
receivers = ["nand3_1/B", "a21oi_2/A1"]
length = 50.0
trunk_layer = "met2"
riser_layer = "met2"

[[net]]
name = "hd_n100"
library = "sky130_fd_sc_hd"
driver = "inv_2"
receivers = ["o21ai_2/B1", "mux2_1/S", "buf_8/A"]
length = 100.0
trunk_layer = "met1"
riser_layer = "met2"

[[net]]
name = "hd_n200"
library = "sky130_fd_sc_hd"
driver = "inv_2"
receivers = ["nand3_1/A", "a21oi_2/B1", "o21ai_2/A2", "mux2_1/A0"]
length = 200.0
trunk_layer = "met2"
riser_layer = "met2"

[[net]]
name = "hd_n500"
library = "sky130_fd_sc_hd"
driver = "buf_8"
receivers = ["inv_2/A", "mux2_1/S"]
length = 500.0
trunk_layer = "met1"
riser_layer = "met2"

[[net]]
name = "hd_n1000"
library = "sky130_fd_sc_hd"
driver = "buf_8"
receivers = ["nand3_1/C", "o21ai_2/A1", "a21oi_2/A2"]
length = 1000.0
trunk_layer = "met2"
riser_layer = "met2"

[[net]]
name = "hd_n2000"
library = "sky130_fd_sc_hd"
driver = "buf_8"
receivers = ["inv_2/A", "nand3_1/B", "mux2_1/A1", "buf_8/A"]
length = 2000.0
trunk_layer = "met1"
riser_layer = "met2"

[[net]]
name = "hdll_n020"
library = "sky130_fd_sc_hdll"
driver = "inv_2"
receivers = ["inv_2/A"]
length = 20.0
trunk_layer = "met1"
riser_layer = "met2"

[[net]]
name = "hdll_n050"
library = "sky130_fd_sc_hdll"
driver = "inv_2"
receivers = ["nand3_1/B", "a21oi_2/A1"]
length = 50.0
trunk_layer = "met2"
riser_layer = "met2"

[[net]]
name = "hdll_n100"
library = "sky130_fd_sc_hdll"
driver = "inv_2"
receivers = ["o21ai_2/B1", "mux2_1/S", "buf_8/A"]
length = 100.0
trunk_layer = "met1"
riser_layer = "met2"

[[net]]
name = "hdll_n200"
library = "sky130_fd_sc_hdll"
driver = "inv_2"
receivers = ["nand3_1/A", "a21oi_2/B1", "o21ai_2/A2", "mux2_1/A0"]
length = 200.0
trunk_layer = "met2"
riser_layer = "met2"

[[net]]
name = "hdll_n500"
library = "sky130_fd_sc_hdll"
driver = "buf_8"
receivers = ["inv_2/A", "mux2_1/S"]
length = 500.0
trunk_layer = "met1"
riser_layer = "met2"

[[net]]
name = "hdll_n1000"
library = "sky130_fd_sc_hdll"
driver = "buf_8"
receivers = ["nand3_1/C", "o21ai_2/A1", "a21oi_2/A2"]
length = 1000.0
trunk_layer = "met2"
riser_layer = "met2"

[[net]]
name = "hdll_n2000"
library = "sky130_fd_sc_hdll"
driver = "buf_8"
receivers = ["inv_2/A", "nand3_1/B", "mux2_1/A1", "buf_8/A"]
length = 2000.0
trunk_layer = "met1"
riser_layer = "met2"
