* Production tester tone behind its 50 Ohm source

.subckt tester test_pad freq=50.3meg amplitude=0.4 offset=0
vtone tone 0 sin({offset} {amplitude} {freq})
rsource tone test_pad 50
.ends
