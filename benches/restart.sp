Bomrell divider restart against the reference edge

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include analog/bias.sp
.include analog/cml_div2.sp
.include analog/tspc_div2.sp
.include analog/tspc_div8.sp
.include analog/dtc.sp

.param vdd=1.2
.param fin=4.0e9
.param shift=0

* CORE 0 TAP
* Peak swing a side at the lock code on the extracted core, chosen by the
* corner's supply as in the duty bench, at vt's DC level and through one side
* of the tank.
.param tapswing={vdd < 1.17 ? 0.697 : (vdd > 1.23 ? 0.755 : 0.725)}
.param tapdc=0.56
.param tapohms=109

* SUPPLIES
VCHAIN vddc 0 {vdd}
VAUX vdda 0 {vdd}

* BIAS
IREF vdda iref 50u
XBIAS vdda 0 iref vbn vbp 0 bias  ; settle switch open

* TAP DRIVE
VTP tp 0 sin({tapdc} {tapswing} {fin} 0 0 0)
VTN tn 0 sin({tapdc} {tapswing} {fin} 0 0 180)
RTP tp inp {tapohms}
RTN tn inn {tapohms}

* REFERENCE AND RESET
* Both sources are inverted by kit cells. ref_clk rises near 3, 11 and 19 ns.
* div_rst is asserted at 9 ns, once the bias and the CML stage run (at ff,
* 125 C and 1.14 V the CML stage first toggles near 3 ns), and falls 0.5 ns
* after the ref_clk edge at 11 ns. shift moves both against the free-running
* 2 GHz phase.
VREF refin 0 pulse({vdd} 0 {3n+shift} 50p 50p 3.95n 8n)
XREF ref_clk refin vdda 0 sg13g2_inv_1
VRST rstin 0 pulse({vdd} 0 {9n+shift} 50p 50p 2.45n 40n)
XRST div_rst rstin vdda 0 sg13g2_inv_1

* RESET DELAY
* As in the analog top, the chain's reset comes through a delay gate and two inverters.
XRSTDLY div_rst_d div_rst vdda 0 sg13g2_dlygate4sd2_1
XRSTINV1 div_rst_b div_rst_d vdda 0 sg13g2_inv_1
XRSTINV2 rst div_rst_b vdda 0 sg13g2_inv_1
CWRSTD div_rst_d 0 2f  ; wire-load estimates
CWRSTB div_rst_b 0 10f
CWRST rst 0 5f

* CHAIN
XCML vddc 0 vbn inp inn clk2 cml_div2
XDIV2 vddc 0 clk2 rst clk1 tspc_div2
XDIV8 vddc 0 clk1 rst div_clk tspc_div8

* TDC LOADS
XLOAD1 stop1 div_clk vdda 0 sg13g2_inv_2
XLOAD2 stop2 div_clk vdda 0 sg13g2_inv_2
CWIRE div_clk 0 20f
XLOAD3 start1 tdc_start vdda 0 sg13g2_inv_2
XLOAD4 start2 tdc_start vdda 0 sg13g2_inv_2
CWSTART tdc_start 0 20f
CWREF ref_clk 0 3f  ; wire-load estimate

* DTC
* At the integer-mode code 0 it delays the reference edge that the TDC sees.
XDTC vdda 0 vbn ref_clk tdc_start 0 0 0 0 0 0 0 0 0 0 0 dtc

.option method=trap
.tran 5p 21n

.control
set num_threads=1

* START PHASES
* Eight shifts of an eighth of the 2 GHz period. A missing edge gives 99999.
let shifts = vector(8)*62.5e-12
let results = vector(8)
let at_ref = vector(8)
let k = 0
repeat 8
  let value = shifts[k]
  alterparam shift = $&value
  reset
  run
  let release = -1
  let reference = -1
  let first = -1
  let delayed = -1
  meas tran release when v(div_rst)=0.6 fall=1
  if release > 0
    meas tran reference when v(ref_clk)=0.6 rise=1 from=$&release
    meas tran first when v(div_clk)=0.6 rise=1 from=$&release
  end
  if reference > 0
    meas tran delayed when v(tdc_start)=0.6 rise=1 from=$&reference
  end
  if reference > 0 and first > 0 and delayed > 0
    let results[k] = (first - delayed)*1e12
    let at_ref[k] = (first - reference)*1e12
  else
    let results[k] = 99999
    let at_ref[k] = 99999
  end
  destroy all
  let k = k + 1
end

let worst = 0
let k = 0
repeat 8
  let index = k + 1
  let value = results[k]
  echo "first_edge_ps_$&index = $&value"
  if abs(value) > abs(worst)
    let worst = value
  end
  let k = k + 1
end
let worst_abs = abs(worst)
echo "first_edge_ps = $&worst"
echo "first_edge_abs_ps = $&worst_abs"

* The same edges against ref_clk ahead of the DTC
let worst = 0
let k = 0
repeat 8
  let value = at_ref[k]
  if abs(value) > abs(worst)
    let worst = value
  end
  let k = k + 1
end
let worst_abs = abs(worst)
echo "first_edge_ref_ps = $&worst"
.endc
.end
