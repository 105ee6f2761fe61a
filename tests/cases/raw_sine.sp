* known tone through a divider, written as a binary raw file
vsrc top 0 dc 0.6 sin(0.6 0.5 1g)
x1 top 0 divider
.subckt divider a b
r1 a mid 1k
r2 mid b 1k
.ends divider
.control
set num_threads=1
tran 5p 3n 0 5p
set filetype=binary
write raw_sine.raw
.endc
.end
