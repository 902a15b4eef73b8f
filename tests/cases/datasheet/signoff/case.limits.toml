[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 85

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 18
unit = "dB"
about = "DC differential gain, outputs loaded by cload per side"
