plate switch resistance
.csparam tvplate={vplate}

* supplies and controls
vdd vdd 0 {vdd}
vpl vplate 0 {vplate}
vpvp pvp_s 0 {vdd}
rpvp pvp_s pvp 1k
vpg pgnd 0 0

* plate loaded by 60 uA, the current of a 10 kOhm short
ild plate 0 60u
xsw 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mn plate vplate
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pgnd pvp vdd 0 switches
rmn mn 0 1meg

.control
op
let ron = (tvplate - v(plate)) / 60e-6
echo "ron_ohm = $&ron"
.endc
.end
