[[spec]]
name = "access_wide"
figure = "rw.access_ns"
max = 6.0

[[spec]]
name = "access_stretch"
figure = "rw.access_ns"
max = 3.0
stretch = true

[[spec]]
name = "access"
figure = "rw.access_ns"
max = 5.0

[[spec]]
name = "bit_errors"
figure = "rw.bit_errors"
max = 0
