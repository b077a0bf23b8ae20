# signoff of a library made at the use in uses_kitslow.toml; the kit ships ss, 100 C, 1.60 V, so the
# reference check compares our delays and slews with the kit's tables as it does at cabin
kind = "models"
kit = "sky130"
name = "kitslow"

[[corner]]
name = "passfail_kitslow"
process = "ss"
vdd = 1.6
temp = 100
lib = ["build/lib/olflopwindow_passfail_kitslow.lib"]

[library]
cells = ["sky130_fd_sc_hd__dfrtp_4"]
parasitics = "c"
