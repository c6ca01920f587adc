# Small grid for valphi's table tests. The tables under tests/cases/tables/
# are generated from it by `make test-table` and committed.
kit = "ihp-sg13g2"
devices = ["sg13_lv_nmos", "sg13_lv_pmos"]
corners = ["tt", "ss"]
temperatures = [27]
lengths = [0.13e-6, 0.5e-6]
finger_widths = [1e-6, 2e-6]
fingers = 8
vgs = [0.0, 1.2, 0.05]
vds = [0.2, 1.2, 0.2]
vsb = [0.0, 0.2]
cv_devices = ["sg13_lv_pmos"]    # gate against source, drain and bulk tied, for the varactors
vgb = [-1.2, 1.2, 0.05]
