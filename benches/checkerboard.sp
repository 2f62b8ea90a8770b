* tetcap checkerboard on the critical column
.option klu

.include $ROOT/ip/array.spice
.include $ROOT/ip/tetcap.spice
.include $ROOT/benches/logic_rtl.spice
.include $ROOT/benches/pins.inc
.include $ROOT/benches/reset.inc
.include $ROOT/benches/captrue.inc

.csparam vdd={vdd}

* test site used as a plain cell
xtsn tsn plate sky130_fd_pr__cap_mim_m3_1 w={sqrt(30/2)-0.15} l={sqrt(30/2)-0.15}

* top, normal mode with the meter attached and off
xdut vdd 0 vplate clk rst_n idle idle row0 row1 row2 row3 idle idle idle idle wl_req
+ en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off
+ en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off
+ pre sae we din dout code0 code1 code2 code3 code4 code5 busy done tsn plate tetcap

* row address, one access of 200 ns a row from 200 ns on
vrow0 row0_s 0 pulse(0 {vdd} 400n 0.2n 0.2n 199.8n 400n)
rrow0 row0_s row0 1k
vrow1 row1_s 0 pulse(0 {vdd} 600n 0.2n 0.2n 399.8n 800n)
rrow1 row1_s row1 1k
vrow2 row2_s 0 pulse(0 {vdd} 1000n 0.2n 0.2n 799.8n 1600n)
rrow2 row2_s row2 1k
vrow3 row3_s 0 pulse(0 {vdd} 1800n 0.2n 0.2n 1599.8n 3200n)
rrow3 row3_s row3 1k

* word line open from 75 to 175 ns of every access
vwl wl_req_s 0 pulse(0 {vdd} 275n 0.2n 0.2n 99.8n 200n)
rwl wl_req_s wl_req 1k

* precharge from 25 to 75 ns of every read
* PRE, SAE and WE are written for the first pattern and repeat from 200 ns every 6.4 us.
vpre pre_s 0 pwl(
+ 0n 0 200n 0 3425n 0 3425.2n {vdd} 3475n {vdd} 3475.2n 0 3625n 0
+ 3625.2n {vdd} 3675n {vdd} 3675.2n 0 3825n 0 3825.2n {vdd} 3875n {vdd}
+ 3875.2n 0 4025n 0 4025.2n {vdd} 4075n {vdd} 4075.2n 0 4225n 0
+ 4225.2n {vdd} 4275n {vdd} 4275.2n 0 4425n 0 4425.2n {vdd} 4475n {vdd}
+ 4475.2n 0 4625n 0 4625.2n {vdd} 4675n {vdd} 4675.2n 0 4825n 0
+ 4825.2n {vdd} 4875n {vdd} 4875.2n 0 5025n 0 5025.2n {vdd} 5075n {vdd}
+ 5075.2n 0 5225n 0 5225.2n {vdd} 5275n {vdd} 5275.2n 0 5425n 0
+ 5425.2n {vdd} 5475n {vdd} 5475.2n 0 5625n 0 5625.2n {vdd} 5675n {vdd}
+ 5675.2n 0 5825n 0 5825.2n {vdd} 5875n {vdd} 5875.2n 0 6025n 0
+ 6025.2n {vdd} 6075n {vdd} 6075.2n 0 6225n 0 6225.2n {vdd} 6275n {vdd}
+ 6275.2n 0 6425n 0 6425.2n {vdd} 6475n {vdd} 6475.2n 0 6600n 0) r=200n
rpre pre_s pre 1k

* sense from 125 to 190 ns of every read
vsae sae_s 0 pwl(
+ 0n 0 200n 0 3525n 0 3525.2n {vdd} 3590n {vdd} 3590.2n 0 3725n 0
+ 3725.2n {vdd} 3790n {vdd} 3790.2n 0 3925n 0 3925.2n {vdd} 3990n {vdd}
+ 3990.2n 0 4125n 0 4125.2n {vdd} 4190n {vdd} 4190.2n 0 4325n 0
+ 4325.2n {vdd} 4390n {vdd} 4390.2n 0 4525n 0 4525.2n {vdd} 4590n {vdd}
+ 4590.2n 0 4725n 0 4725.2n {vdd} 4790n {vdd} 4790.2n 0 4925n 0
+ 4925.2n {vdd} 4990n {vdd} 4990.2n 0 5125n 0 5125.2n {vdd} 5190n {vdd}
+ 5190.2n 0 5325n 0 5325.2n {vdd} 5390n {vdd} 5390.2n 0 5525n 0
+ 5525.2n {vdd} 5590n {vdd} 5590.2n 0 5725n 0 5725.2n {vdd} 5790n {vdd}
+ 5790.2n 0 5925n 0 5925.2n {vdd} 5990n {vdd} 5990.2n 0 6125n 0
+ 6125.2n {vdd} 6190n {vdd} 6190.2n 0 6325n 0 6325.2n {vdd} 6390n {vdd}
+ 6390.2n 0 6525n 0 6525.2n {vdd} 6590n {vdd} 6590.2n 0 6600n 0) r=200n
rsae sae_s sae 1k

* write from 75 to 190 ns of every write
vwe we_s 0 pwl(
+ 0n 0 200n 0 275n 0 275.2n {vdd} 390n {vdd} 390.2n 0 475n 0
+ 475.2n {vdd} 590n {vdd} 590.2n 0 675n 0 675.2n {vdd} 790n {vdd}
+ 790.2n 0 875n 0 875.2n {vdd} 990n {vdd} 990.2n 0 1075n 0
+ 1075.2n {vdd} 1190n {vdd} 1190.2n 0 1275n 0 1275.2n {vdd} 1390n {vdd}
+ 1390.2n 0 1475n 0 1475.2n {vdd} 1590n {vdd} 1590.2n 0 1675n 0
+ 1675.2n {vdd} 1790n {vdd} 1790.2n 0 1875n 0 1875.2n {vdd} 1990n {vdd}
+ 1990.2n 0 2075n 0 2075.2n {vdd} 2190n {vdd} 2190.2n 0 2275n 0
+ 2275.2n {vdd} 2390n {vdd} 2390.2n 0 2475n 0 2475.2n {vdd} 2590n {vdd}
+ 2590.2n 0 2675n 0 2675.2n {vdd} 2790n {vdd} 2790.2n 0 2875n 0
+ 2875.2n {vdd} 2990n {vdd} 2990.2n 0 3075n 0 3075.2n {vdd} 3190n {vdd}
+ 3190.2n 0 3275n 0 3275.2n {vdd} 3390n {vdd} 3390.2n 0 6600n 0) r=200n
rwe we_s we 1k

* checkerboard data, odd rows high, then the inverse
vdin din_s 0 pwl(
+ 0n 0 400n 0 400.2n {vdd} 600n {vdd} 600.2n 0 800n 0
+ 800.2n {vdd} 1000n {vdd} 1000.2n 0 1200n 0 1200.2n {vdd} 1400n {vdd}
+ 1400.2n 0 1600n 0 1600.2n {vdd} 1800n {vdd} 1800.2n 0 2000n 0
+ 2000.2n {vdd} 2200n {vdd} 2200.2n 0 2400n 0 2400.2n {vdd} 2600n {vdd}
+ 2600.2n 0 2800n 0 2800.2n {vdd} 3000n {vdd} 3000.2n 0 3200n 0
+ 3200.2n {vdd} 6800n {vdd} 6800.2n 0 7000n 0 7000.2n {vdd} 7200n {vdd}
+ 7200.2n 0 7400n 0 7400.2n {vdd} 7600n {vdd} 7600.2n 0 7800n 0
+ 7800.2n {vdd} 8000n {vdd} 8000.2n 0 8200n 0 8200.2n {vdd} 8400n {vdd}
+ 8400.2n 0 8600n 0 8600.2n {vdd} 8800n {vdd} 8800.2n 0 9000n 0
+ 9000.2n {vdd} 9200n {vdd} 9200.2n 0 9400n 0 9400.2n {vdd} 9600n {vdd}
+ 9600.2n 0)
rdin din_s din 1k

.save v(dout) v(xdut.bl0) v(xdut.xsense.vref) v(tc30)
.tran 5n 13u

.control
run

* true capacitance of a 30 fF cell
meas tran v30 find v(tc30) at=$&cap_read_at
let cap_ff = cap_reference_ff * v30 / (1 - v30)
echo "cap_ff = $&cap_ff"

* check each read against the pattern written
* Write accesses 0 to 15 and 32 to 47, read accesses 16 to 31 and 48 to 63.
let first = 200e-9
let slot = 200e-9
let half = $&vdd / 2
let errors = 0
let margin = 10
let read = 0
while read lt 32
  let pattern = floor(read / 16)
  let row = read - 16 * pattern
  let expected = (row + pattern) - 2 * floor((row + pattern) / 2)
  let start = first + (32 * pattern + 16 + row) * slot

  * take the bit line split before SAE and DOUT after it
  let tsplit = start + 124e-9
  let tbit = start + 195e-9
  * a failed measure keeps its old value, so start each one below any real level
  let bl = -9
  let vref = -9
  let level = -9
  meas tran bl find v(xdut.bl0) at=$&tsplit
  meas tran vref find v(xdut.xsense.vref) at=$&tsplit
  meas tran level find v(dout) at=$&tbit

  let split = (2 * expected - 1) * (bl - vref)
  if bl lt -1 or vref lt -1
    let split = -1
  end
  if split lt margin
    let margin = split
  end
  let bit = level gt half
  if level lt -1 or bit ne expected
    let errors = errors + 1
    echo "row $&row, pattern $&pattern: read $&level V, expected $&expected"
  end
  if row eq 15
    echo "pattern $&pattern read back, $&errors errors so far"
  end
  let read = read + 1
end

let read_margin_mv = margin * 1000
echo "errors = $&errors"
echo "read_margin_mv = $&read_margin_mv"
.endc
.end
