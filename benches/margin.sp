rf16x16 read margin at the sense instant, one column with its control path
.include netlist/wire_loads.spice
.include netlist/rf_column.spice

* word 0 stores 0 for read-0 and word 1 stores 1 for read-1
* the other 14 words store 0, which makes their read stacks leak onto RBL in read-1
.param vref_level={0.8*vdd}
.param select0=1
.param select1=0

vdd vdd 0 {vdd}
vref vref_src 0 {vref_level}
rvref vref_src vref 1k
vsel0 sel0 0 {select0*vdd}
vsel1 sel1 0 {select1*vdd}
vclk clk_src 0 pulse(0 {vdd} 1.5n 100p 100p 4.9n 10n)

* footer closed
xfooter vdd vdd vssp 0 rf_footer
xwire_ground vssp 0 rf_wire_ground

* clock path of the macro
xclk_drv clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_16
xaon_clk clk 0 0 vdd vdd clk_a sky130_fd_sc_hd__clkbuf_4
xaon_gate clk_a vdd 0 0 vdd vdd gclk sky130_fd_sc_hd__and2_4
xclk_pch gclk vssp 0 vdd vdd pch_b sky130_fd_sc_hd__clkbuf_2
xclk_ren gclk vssp 0 vdd vdd rwl_en sky130_fd_sc_hd__clkbuf_2
xwire_ren rwl_en 0 rf_wire_enable
xwire_clock gclk 0 0 rf_wire_clock
xdly0 gclk vssp 0 vdd vdd dly0 sky130_fd_sc_hd__dlygate4sd3_1
xdly1 dly0 vssp 0 vdd vdd sae_dly sky130_fd_sc_hd__clkdlybuf4s50_1
xsae gclk sae_dly vdd vssp 0 vdd vdd sae sky130_fd_sc_hd__and3_4

* two selectable rows and the idle ones
xrow0 sel0 vdd rwl_en vssp 0 vdd vdd rwl_b0 sky130_fd_sc_hd__nand3_1
xrow1 sel1 vdd rwl_en vssp 0 vdd vdd rwl_b1 sky130_fd_sc_hd__nand3_1
xwl0 rwl_b0 0 rwl0 vdd 0 rf_wordline
xwl1 rwl_b1 0 rwl1 vdd 0 rf_wordline
xwire_wl0 rwl0 0 rf_wire_row
xwire_wl1 rwl1 0 rf_wire_row

* the measured column, write port idle
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb pch_b sae vref rbl dout vdd vssp 0 rf_column
xwire_col rbl wbl wblb 0 rf_wire_column
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
xload dout 0 0 0 vdd vdd rdata sky130_fd_sc_hd__and2_1
xwire_control pch_b sae vref 0 rf_wire_control
xvref_cap vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* the other 15 columns as loads on the selected wordlines, SAE, PCH_B and VREF
xload_cell0_0 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_1 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_2 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_3 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_4 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_5 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_6 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_7 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_8 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_9 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_10 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_11 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_12 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_13 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell0_14 0 vdd vdd rwl0 rbl_load vdd 0 rf_bitcell
xload_cell1_0 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_1 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_2 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_3 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_4 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_5 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_6 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_7 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_8 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_9 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_10 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_11 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_12 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_13 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
xload_cell1_14 0 vdd vdd rwl1 rbl_load vdd 0 rf_bitcell
vrbl_load rbl_load 0 {vdd}
xload_pch0 pch_b rbl_sense0 vdd rf_precharge
xload_pch1 pch_b rbl_sense1 vdd rf_precharge
xload_pch2 pch_b rbl_sense2 vdd rf_precharge
xload_pch3 pch_b rbl_sense3 vdd rf_precharge
xload_pch4 pch_b rbl_sense4 vdd rf_precharge
xload_pch5 pch_b rbl_sense5 vdd rf_precharge
xload_pch6 pch_b rbl_sense6 vdd rf_precharge
xload_pch7 pch_b rbl_sense7 vdd rf_precharge
xload_pch8 pch_b rbl_sense8 vdd rf_precharge
xload_pch9 pch_b rbl_sense9 vdd rf_precharge
xload_pch10 pch_b rbl_sense10 vdd rf_precharge
xload_pch11 pch_b rbl_sense11 vdd rf_precharge
xload_pch12 pch_b rbl_sense12 vdd rf_precharge
xload_pch13 pch_b rbl_sense13 vdd rf_precharge
xload_pch14 pch_b rbl_sense14 vdd rf_precharge
xload_sense0 sae rbl_sense0 vref dout_load0 vdd vssp 0 rf_sense
xload_sense1 sae rbl_sense1 vref dout_load1 vdd vssp 0 rf_sense
xload_sense2 sae rbl_sense2 vref dout_load2 vdd vssp 0 rf_sense
xload_sense3 sae rbl_sense3 vref dout_load3 vdd vssp 0 rf_sense
xload_sense4 sae rbl_sense4 vref dout_load4 vdd vssp 0 rf_sense
xload_sense5 sae rbl_sense5 vref dout_load5 vdd vssp 0 rf_sense
xload_sense6 sae rbl_sense6 vref dout_load6 vdd vssp 0 rf_sense
xload_sense7 sae rbl_sense7 vref dout_load7 vdd vssp 0 rf_sense
xload_sense8 sae rbl_sense8 vref dout_load8 vdd vssp 0 rf_sense
xload_sense9 sae rbl_sense9 vref dout_load9 vdd vssp 0 rf_sense
xload_sense10 sae rbl_sense10 vref dout_load10 vdd vssp 0 rf_sense
xload_sense11 sae rbl_sense11 vref dout_load11 vdd vssp 0 rf_sense
xload_sense12 sae rbl_sense12 vref dout_load12 vdd vssp 0 rf_sense
xload_sense13 sae rbl_sense13 vref dout_load13 vdd vssp 0 rf_sense
xload_sense14 sae rbl_sense14 vref dout_load14 vdd vssp 0 rf_sense

.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

.options klu method=gear

* The decision is v(reset_b) - v(set_b) of the measured latch 250 ps after SAE crosses vdd/2.
* It is positive for a 1 (RBL above VREF). A regula falsi search with the Illinois step finds
* the VREF where it crosses zero. Loop state lives in the const plot, because every tran
* makes a new current plot.
.control
set noaskquit
save v(sae) v(rbl) v(xcol.xsense.set_b) v(xcol.xsense.reset_b)
let m_supply = @vdd[dc]
let m_nominal = @vref[dc]
let m_half = m_supply / 2
let m_failed = 0
let m_runs = 0
let m_trip0 = 0
let m_trip1 = 0
let m_bounded = 0
let m_floor_hit = 0
* Read-0 is searched between VDD/2 and the nominal VREF, because far below VDD/2 the VREF
* side of the pair barely conducts and the latch decides too slowly to read. A read-0 still
* right at VDD/2 is printed as read0_at_floor, and its margin is then at least the nominal
* VREF less VDD/2.
let m_floor = 0.5 * m_supply
let m_read = 0
while m_read < 2
  if m_read = 0
    alterparam select0=1
    alterparam select1=0
  else
    alterparam select0=0
    alterparam select1=1
  end

  * nominal VREF gives RBL at the sense instant
  let m_bounded = 0
  let m_level = m_nominal
  let m_pass = 0
  let m_width = 0.12
  while m_pass < 5
    alterparam vref_level = $&m_level
    reset
    tran 10p 3n
    let m_sense = -1
    let m_decision = 99
    let m_bitline = 99
    meas tran m_sense when v(sae)=$&m_half rise=1
    let m_instant = m_sense + 250p
    let m_split = v(xcol.xsense.reset_b) - v(xcol.xsense.set_b)
    meas tran m_decision find m_split at=$&m_instant
    meas tran m_bitline find v(rbl) at=$&m_sense
    set m_result = "$&m_decision"
    set m_rbl = "$&m_bitline"
    setplot const
    destroy all
    let m_decision = $m_result
    let m_runs = m_runs + 1
    if m_decision = 99
      let m_failed = 1
      break
    end
    if m_pass = 0
      let m_center = $m_rbl
      let m_lower = m_center - m_width
      let m_upper = m_center + m_width
      if m_read = 0
        let m_lower = m_floor
        let m_upper = m_nominal
      end
      let m_level = m_lower
    end
    if m_pass = 1
      let m_at_lower = m_decision
      let m_level = m_upper
    end
    if m_pass = 2
      let m_at_upper = m_decision
      if m_at_lower * m_at_upper < 0
        break
      end
      * read-0 still correct at the floor: its margin is at least nominal less the floor
      if m_read = 0
        if m_at_lower < 0
          let m_bounded = 1
          break
        end
      end
      * no change across the bracket: widen it once
      let m_width = 0.5
      let m_lower = m_center - m_width
      let m_upper = m_center + m_width
      let m_level = m_lower
    end
    if m_pass = 3
      let m_at_lower = m_decision
      let m_level = m_upper
    end
    if m_pass = 4
      let m_at_upper = m_decision
    end
    let m_pass = m_pass + 1
  end
  if m_bounded = 0
    if m_at_lower * m_at_upper > 0
      echo margin: the decision does not change across the bracket
      let m_failed = 1
    end
  end

  * regula falsi, Illinois step
  let m_kept = 0
  let m_count = 0
  let m_estimate = m_lower
  if m_bounded = 1
    let m_count = 14
  end
  while m_count < 14
    let m_estimate = (m_lower * m_at_upper - m_upper * m_at_lower) / (m_at_upper - m_at_lower)
    if m_upper - m_lower < 1e-3
      break
    end
    alterparam vref_level = $&m_estimate
    reset
    tran 10p 3n
    let m_sense = -1
    let m_decision = 99
    meas tran m_sense when v(sae)=$&m_half rise=1
    let m_instant = m_sense + 250p
    let m_split = v(xcol.xsense.reset_b) - v(xcol.xsense.set_b)
    meas tran m_decision find m_split at=$&m_instant
    set m_result = "$&m_decision"
    setplot const
    destroy all
    let m_decision = $m_result
    let m_runs = m_runs + 1
    if m_decision = 99
      let m_failed = 1
      break
    end
    if abs(m_decision) < 2e-3
      break
    end
    if m_decision * m_at_lower > 0
      let m_lower = m_estimate
      let m_at_lower = m_decision
      if m_kept = 1
        let m_at_upper = m_at_upper / 2
      end
      let m_kept = 1
    else
      let m_upper = m_estimate
      let m_at_upper = m_decision
      if m_kept = -1
        let m_at_lower = m_at_lower / 2
      end
      let m_kept = -1
    end
    let m_count = m_count + 1
  end
  if m_read = 0
    let m_trip0 = m_estimate
    let m_floor_hit = m_bounded
  else
    let m_trip1 = m_estimate
  end
  let m_read = m_read + 1
end

let m_read0 = (m_nominal - m_trip0) * 1000
let m_read1 = (m_trip1 - m_nominal) * 1000
if m_failed = 0
  echo "read0_margin_mv = $&m_read0"
  echo "read0_at_floor = $&m_floor_hit"
  echo "read1_margin_mv = $&m_read1"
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
