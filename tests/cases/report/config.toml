# Two corners and three benches, for the report tests

kind = "models"
kit = "sky130"

[library]
cells = ["qaf", "dac", "bias", "ammvec_core"]
schematic = "spice/{cell}.spice"

# Slow and cold at high supply.
[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

# Fast and hot
# at low supply.
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[bench]]
name = "s11"
deck = "benches/s11.spice"

[[bench]]
name = "kstab"
deck = "benches/kstab.spice"

[[bench]]
name = "trim"
command = "PYTHONPATH=python build/venv/bin/python -m ammvec.procedure"
cell = ["qaf", "dac", "bias", "ammvec_core"]

[[spec]]
name = "return_loss"
about = "input return loss"
figure = "s11.return_loss_min_db"
min = 10.0
unit = "dB"

[[spec]]
name = "stability_i"
about = "Rollett K of the I cascode"
figure = "kstab.k_min_i"
min = 1.0

[[spec]]
name = "stability_q"
about = "Rollett K of the Q cascode"
figure = "kstab.k_min_q"
min = 1.0

[[spec]]
name = "phase_rms_trimmed_mismatch"
about = "rms phase error after trim"
figure = "trim.phase_rms_deg"
max = 5.6
unit = "deg"
samples = 8
at = {temp = [-40, 85], vdd = [1.62, 1.98]}

[[spec]]
name = "phase_rms_untrimmed_mismatch"
about = "rms phase error before trim"
figure = "trim.phase_rms_untrimmed_deg"
max = 9.0
unit = "deg"
samples = 8
at = {temp = [-40, 85], vdd = [1.62, 1.98]}
stretch = true
