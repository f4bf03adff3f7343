GWARM sense amplifier leakage bench, one amplifier in standby with Q at 1 and at 0
* ------------------------------------------------------------------------------
* sense_leakage.sp  standby supply current of one sense amplifier
* ------------------------------------------------------------------------------
.include build/xschem/gwarm_sense.spice

.param edge = 50p
.csparam vref = {vdd}

* ------------------------------------------------------------------ supplies
* Each copy has a supply of its own, and only that current is counted.
vss  VSS   0 0
vio  VDDIO 0 {vdd}
vs1  VS1   0 {vdd}
vs0  VS0   0 {vdd}

* ------------------------------------------------------------------ controls
* One read at 10 ns leaves Q at 1 in the first copy and at 0 in the second.
* Standby follows from 15 ns on: SAE low, ISOG low and RST_N high. Each
* control reaches both copies through a standard cell on its own supply.
vrst  rst_s  0 pwl(0 0 2n 0 {2n+edge} {vdd})
visog isog_s 0 pwl(0 0 10n 0 {10n+edge} {vdd} 14n {vdd} {14n+edge} 0)
vsae  sae_s  0 pwl(0 0 10.2n 0 {10.2n+edge} {vdd} 13n {vdd} {13n+edge} 0)
xbrst  RST_N rst_s  VDDIO VSS sg13g2_buf_2
xbisog ISOG  isog_s VDDIO VSS sg13g2_buf_2
xbsae  SAE   sae_s  VDDIO VSS sg13g2_buf_2

* ------------------------------------------------------------------ bit lines
* Held through a kit PMOS that is always on, as a precharge device holds
* them. The low line of each read falls by 200 mV before the isolation
* closes at 10 ns, and is back by 15 ns.
vhigh BLH  0 {vdd}
vlow  BLL  0 pwl(0 {vdd} 8n {vdd} {8n+edge} {vdd-0.2} 15n {vdd-0.2} {15n+edge} {vdd})
xpbl1  BL1  VSS BLH VDDIO sg13_lv_pmos w=0.15u l=0.13u
xpblb1 BLB1 VSS BLL VDDIO sg13_lv_pmos w=0.15u l=0.13u
xpbl0  BL0  VSS BLL VDDIO sg13_lv_pmos w=0.15u l=0.13u
xpblb0 BLB0 VSS BLH VDDIO sg13_lv_pmos w=0.15u l=0.13u

* ------------------------------------------------------------------ amplifiers
xsense1 BL1 BLB1 SAE ISOG RST_N Q1 VS1 VSS gwarm_sense
xsense0 BL0 BLB0 SAE ISOG RST_N Q0 VS0 VSS gwarm_sense

.save i(vs1) i(vs0) v(Q1) v(Q0)

* ------------------------------------------------------------------ measures
* Nodes inside stacks of off devices settle for some 100 ns, so the current
* is averaged late. A measure that fails leaves its preset, which fails the
* checks below.
.control
tran 100p 200n 0 2n uic

let is1 = 1
let is0 = 1
let qend1 = -1
let qend0 = -1
meas tran is1 avg i(vs1) from=150n to=200n
meas tran is0 avg i(vs0) from=150n to=200n
meas tran qend1 find v(Q1) at=199n
meas tran qend0 find v(Q0) at=199n

let ok = 1
if qend1 lt 0.9*vref
  echo "error: the first copy did not read 1"
  let ok = 0
end
if (qend0 lt 0) or (qend0 gt 0.1*vref)
  echo "error: the second copy did not read 0"
  let ok = 0
end
let na1 = -is1*1e9
let na0 = -is0*1e9
if (na1 le 0) or (na0 le 0)
  echo "error: no standby current was measured"
  let ok = 0
end

if ok eq 1
  echo "standby with Q at 1: $&na1 nA"
  echo "standby with Q at 0: $&na0 nA"
  let na = na1
  if na0 gt na1
    let na = na0
  end
  echo "i_leak_na = $&na"
end
.endc
.end
