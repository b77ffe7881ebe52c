# A block configuration whose ss_100C_1v60 corner reads the tt_025C_1v80 file of build/kitlib;
# `python -m ulox.char kit` must fail and name the path.
[[corner]]
name = "ss_100C_1v60"
lib = ["lib/ulox__ss_100C_1v60.lib"]
extra_lib = ["build/kitlib/sky130_fd_sc_hd_ulox__tt_025C_1v80.lib"]
