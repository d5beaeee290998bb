[[spec]]
name = "bit_errors"
figure = "rw.bit_errors"
max = 0
