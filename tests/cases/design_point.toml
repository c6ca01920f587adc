# A design point in the layout of the ones that valphi size writes, with hand values near the plan's
# feasibility estimate. The schema tests read it, and it serves to draw the stage before valphi size runs.
origin = "hand"

[bias]
ibias = 100e-6
tail_cross = 0.5e-3
tail_coupling = 1.0e-3
line_current = 1.0e-3

[cross]
w = 5e-6
l = 0.13e-6
ng = 5
m = 2

[coupling]
w = 10e-6
l = 0.13e-6
ng = 10
m = 2

[lag]
w = 2e-6
l = 1.5e-6

[tail_cross]
w = 8e-6
l = 0.5e-6
ng = 4

[tail_coupling]
w = 16e-6
l = 0.5e-6
ng = 8

[switch_cross]
w = 8e-6
l = 0.13e-6
ng = 4

[switch_coupling]
w = 16e-6
l = 0.13e-6
ng = 8

[reference]
w = 16e-6
l = 0.5e-6
ng = 8

[switch_reference]
w = 16e-6
l = 0.13e-6
ng = 8

[mirror]
w = 2e-6
l = 0.5e-6
ng = 1
pw = 4e-6
pl = 0.5e-6
png = 2
ratio = 10

[inductor]
w = 8e-6
s = 2.1e-6
d = 78e-6
nr_r = 2

[bank]
bits = 3
cap_w = 3e-6
cap_l = 3e-6
switch_w = 22e-6
switch_l = 0.13e-6
switch_ng = 11
resistor_w = 0.5e-6
resistor_l = 8e-6
plate_v = 0.75

[varactor]
w = 8e-6
l = 0.5e-6
ng = 8

[kick]
cap_w = 1.2e-6
cap_l = 1.2e-6
delay = 13e-12
delay_w = 2e-6
delay_l = 2e-6
chain1 = 2
chain2 = 3
chain3 = 4

[band]
tt = 4
ss = 5
ff = 3

[stress]
band = 0
vtune = 0.2

[symmetry]
threshold = 0.16e-15

[logic]
n_w = 1e-6
p_w = 2e-6
l = 0.13e-6

[source]
cap_w = 16.5e-6
cap_l = 16.5e-6

[plate]
w = 0.5e-6
top_l = 1.6e-6
bottom_l = 20e-6
