# A block configuration that reads build/kitlib at ss_n40C_1v28, a corner for which the library's
# configuration gives no process, vdd and temp; `python -m ulox.char kit` must fail and name it.
[[corner]]
name = "ss_100C_1v60"
lib = ["build/kitlib/sky130_fd_sc_hd_ulox__ss_100C_1v60.lib"]

[[corner]]
name = "ss_n40C_1v28"
lib = ["build/kitlib/sky130_fd_sc_hd_ulox__ss_n40C_1v28.lib"]
