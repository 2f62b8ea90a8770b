* Reset pin

* release reset at 100 ns
vrst rst_s 0 pwl(0 0 100n 0 100.2n {vdd})
rrst rst_s rst_n 1k
