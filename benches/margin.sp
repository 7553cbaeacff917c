rf16x16 read margin at the sense instant, one column with its control path
.include netlist/wire_loads.spice
.include netlist/rf_column.spice
.include cells/rf_bitcell.spice
.include cells/rf_precharge.spice
.include cells/rf_reference.spice
.include cells/rf_sense.spice
.include benches/rf_column_loads.spice
.include netlist/rf_sense_path.spice

* word 0 stores 0 for read-0 and word 1 stores 1 for read-1
* the other 14 words store 0, which makes their read stacks leak onto RBL in read-1
.param vref_level={0.8*vdd}
* the switch of rf_reference stops passing VREF onto VREF_L below about 0.5 V, so read-0 stops there
.param vref_floor=0.5
.csparam vref_floor={vref_floor}
* read-1's first probe under the RBL level at SAE, and its first step (the samples' spread at ff_hot)
.param read1_guess=0.033
.param read1_step=0.03
.csparam read1_guess={read1_guess}
.csparam read1_step={read1_step}
.param select0=1
.param select1=0

vdd vdd 0 {vdd}
vref vref_src 0 {vref_level}
rvref vref_src vref 1k
vsel0 sel0 0 {select0*vdd}
vsel1 sel1 0 {select1*vdd}
* the operating point is taken with CLK low, so RBL and VREF_L start precharged and the edge comes early
vclk clk_src 0 pulse(0 {vdd} 0.1n 100p 100p 4.9n 10n)

* footer closed
xfooter vdd vdd vssp 0 rf_footer
xwire_ground vssp 0 rf_wire_ground

* clock entry, clock tree, sense chain and two selectable rows of the macro
xclk_drv clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_16
xpath clk vdd vdd sel0 sel1 pch_b sae rwl0 rwl1 rwl_en wwl_en vdd vssp 0 rf_sense_path

* the measured column, write port idle
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb pch_b sae vref rbl dout vdd vssp 0 rf_column
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
xload dout 0 0 0 vdd vdd rdata sky130_fd_sc_hd__and2_1
xwire_control pch_b sae vref 0 rf_wire_control
xvref_cap vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* the other 15 columns as loads on the selected wordlines, SAE, PCH_B and VREF
xloads 0 rwl0 0 rwl1 pch_b sae vref vdd vssp 0 rf_column_loads

.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd}
.ic v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdd}
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd}
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdd}
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdd}
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdd}
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdd}
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd}

.options klu method=gear

* The decision is v(reset_b) - v(set_b) of the measured latch 1 ns after SAE crosses vdd/2, which
* leaves the latch time to resolve at ss, -40 C with the passives low. It is positive for a 1
* (RBL above VREF) and saturates at about VDD away from the trip point. A read counts as right
* only once the latch has split by VDD/2 the right way, because near VREF_L's floor a read-0 can
* keep the right sign for a nanosecond without deciding.
* A run ends early once either side of the latch has fallen under VDD/10. The cross-coupled pair
* then holds the other side high until SAE falls, so the split at that point is the split that
* the run would have shown 1 ns after SAE, and a latch that has not decided runs the whole 1 ns.
* Read-1 runs first. From the nominal VREF it tries the level read1_guess under the RBL level at
* SAE (where the trip of an average sample lay at ff_hot), steps away from it by read1_step,
* doubling the step until the decision flips, and halves the bracket to 8 mV. Read-0 then tries
* vref_floor, and a read-0 still right there is printed as that bound.
* Otherwise it halves between the floor and the nominal VREF, to 8 mV or until the level where
* it is still right lies further from the nominal VREF than read-1's trip, which then sets the
* sample's margin, and read-0 is printed as that lower bound with read0_upper_mv beside it.
* Loop state lives in the const plot, because every tran makes a new current plot.
.control
set noaskquit
save v(sae) v(rbl) v(xcol.vref_l) v(xcol.xsense_set_b) v(xcol.xsense_reset_b)
let m_supply = @vdd[dc]
let m_nominal = @vref[dc]
let m_floor = vref_floor
let m_half = m_supply / 2
let m_tenth = m_supply / 10
let m_kick = -1
let m_failed = 0
let m_runs = 0
let m_trip0 = 0
let m_trip1 = 0
let m_read1 = 0
let m_bounded0 = 0
let m_upper0 = 0
let m_rbl0 = -1
let m_rbl1 = -1
let m_local0 = -1
let m_local1 = -1
* The first run looks for SAE over the whole high phase from the clock edge at 0.1 ns. Later
* runs stop 1.1 ns after the SAE instant that it found, which the slow corners push out.
let m_stop = 5.1e-9
let m_found = 0
let m_order = 0
while m_order < 2
  if m_order = 0
    let m_read = 1
    alterparam select0=0
    alterparam select1=1
    let m_sign = 1
  else
    let m_read = 0
    alterparam select0=1
    alterparam select1=0
    let m_sign = -1
  end

  * m_good holds a VREF where the read is right, m_bad one where it is wrong (-1: none yet)
  let m_good = m_nominal
  let m_bad = -1
  let m_widen = 0
  let m_step = read1_step
  let m_above = 0
  let m_bounded = 0
  let m_level = m_nominal
  let m_pass = 0
  while m_pass < 24
    alterparam vref_level = $&m_level
    reset
    delete all
    save v(sae) v(rbl) v(xcol.vref_l) v(xcol.xsense_set_b) v(xcol.xsense_reset_b)

    * device bypass only after the operating point, which it can leave unsettled
    option bypass=0
    stop when time > 1p
    tran 10p $&m_stop
    delete all
    stop when v(xcol.xsense_set_b) < $&m_tenth
    stop when v(xcol.xsense_reset_b) < $&m_tenth
    option bypass=1
    resume

    let m_end = time[length(time) - 1]
    let m_sense = -1
    let m_decision = 99
    let m_bitline = 99
    let m_reference = 99
    meas tran m_sense when v(sae)=$&m_half rise=1
    if m_sense < 0
      set m_result = "99"
      set m_rbl = "99"
      set m_vref_l = "99"
      set m_instant = "-1"
    else
      let m_instant = m_sense + 1n
      let m_split = v(xcol.xsense_reset_b) - v(xcol.xsense_set_b)
      if m_instant < m_end
        meas tran m_decision find m_split at=$&m_instant
      else
        let m_decision = m_split[length(m_split) - 1]
        let m_instant = m_end
      end
      meas tran m_bitline find v(rbl) at=$&m_sense
      meas tran m_reference find v(xcol.vref_l) at=$&m_sense
      * the kick: RBL from SAE at 10 % to its lowest before the decision is read
      let m_start = -1
      let m_before = 99
      let m_lowest = 99
      meas tran m_start when v(sae)=$&m_tenth rise=1
      meas tran m_before find v(rbl) at=$&m_start
      meas tran m_lowest min v(rbl) from=$&m_start to=$&m_instant
      set m_result = "$&m_decision"
      set m_rbl = "$&m_bitline"
      set m_vref_l = "$&m_reference"
      set m_instant = "$&m_sense"
      set m_top = "$&m_before"
      set m_bottom = "$&m_lowest"
    end
    setplot const
    destroy all
    let m_runs = m_runs + 1
    let m_sense = $m_instant
    if m_sense < 0
      echo margin: SAE never rose within $&m_stop s of the run
      let m_failed = 1
      break
    end
    if m_found = 0
      let m_stop = m_sense + 1.1n
      let m_found = 1
    end
    let m_decision = $m_result
    if m_decision = 99
      echo margin: no latch decision 1 ns after SAE
      let m_failed = 1
      break
    end

    let m_right = 0
    if m_decision * m_sign > m_half
      let m_right = 1
    end
    if m_pass = 0
      if m_right = 0
        echo margin: read-$&m_read is wrong at the nominal VREF
        let m_failed = 1
        break
      end
      let m_center = $m_rbl
      if m_read = 0
        let m_rbl0 = $m_rbl
        let m_local0 = $m_vref_l
      else
        let m_rbl1 = $m_rbl
        let m_local1 = $m_vref_l
        let m_kick = ($m_top - $m_bottom) * 1000
      end
    else
      if m_right = 1
        let m_good = m_level
        let m_above = 1
      else
        let m_bad = m_level
      end
    end

    * widen until the decision flips, then halve
    if m_bad < 0
      if m_read = 1
        if m_widen = 0
          let m_level = m_center - read1_guess
        else
          let m_level = m_good + m_step
          let m_step = m_step * 2
        end
        if m_level > m_center + 0.5
          echo margin: read-1 stays right 0.5 V above its RBL level
          let m_failed = 1
          break
        end
      else
        if m_widen = 1
          let m_bounded = 1
          break
        end
        let m_level = m_floor
      end
      let m_widen = m_widen + 1
    else
      if abs(m_good - m_bad) < 8e-3
        break
      end
      if m_read = 0
        if (m_nominal - m_good) * 1000 > m_read1
          let m_bounded = 1
          break
        end
      end
      let m_level = (m_good + m_bad) / 2
      * a read-1 wrong at its first probe steps down from it before halving
      if m_read = 1
        if m_above = 0
          if m_bad - m_step > m_good
            let m_level = m_bad - m_step
            let m_step = m_step * 2
          end
        end
      end
    end
    let m_pass = m_pass + 1
  end
  if m_failed = 1
    break
  end
  if m_bounded = 0
    if m_bad < 0
      echo margin: read-$&m_read search did not close within its runs
      let m_failed = 1
      break
    end
  end
  if m_read = 0
    let m_trip0 = (m_good + m_bad) / 2
    let m_upper0 = m_nominal * 1000
    if m_bad > 0
      let m_upper0 = (m_nominal - m_bad) * 1000
    end
    if m_bounded = 1
      let m_trip0 = m_good
    end
    let m_bounded0 = m_bounded
  else
    let m_trip1 = (m_good + m_bad) / 2
    let m_read1 = (m_trip1 - m_nominal) * 1000
  end
  let m_order = m_order + 1
end

let m_read0 = (m_nominal - m_trip0) * 1000
if m_failed = 0
  echo "read0_margin_mv = $&m_read0"
  echo "read0_bounded = $&m_bounded0"
  echo "read0_upper_mv = $&m_upper0"
  echo "read1_margin_mv = $&m_read1"
  echo "read0_rbl_v = $&m_rbl0"
  echo "read0_vref_l_v = $&m_local0"
  echo "read1_rbl_v = $&m_rbl1"
  echo "read1_vref_l_v = $&m_local1"
  echo "rbl_kick_mv = $&m_kick"
  echo "search_runs = $&m_runs"
  if m_read0 < m_read1
    echo "margin_mv = $&m_read0"
  else
    echo "margin_mv = $&m_read1"
  end
else
  echo margin: a search did not complete
end
.endc
.end
