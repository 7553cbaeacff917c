rf16x16 read margin at the sense instant, one column with its control path
.include netlist/wire_loads.spice
.include netlist/rf_column.spice
.include cells/rf_bitcell.spice
.include cells/rf_precharge.spice
.include cells/rf_sense.spice
.include benches/rf_column_loads.spice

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
xaon_clk_gate clk vdd 0 0 vdd vdd clk_g sky130_fd_sc_hd__and2_1
xaon_clk clk_g 0 0 vdd vdd clk_a sky130_fd_sc_hd__clkbuf_4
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
* leaves the latch time to resolve at ss, -40 C with the passives low.
* It is positive for a 1 (RBL above VREF), and away from the trip point it saturates at about
* VDD, so a bisection finds the VREF where it crosses zero, to 4 mV. Loop state lives in the
* const plot, because every tran makes a new current plot.
.control
set noaskquit
save v(sae) v(rbl) v(xcol.xsense_set_b) v(xcol.xsense_reset_b)
let m_supply = @vdd[dc]
let m_nominal = @vref[dc]
let m_half = m_supply / 2
let m_failed = 0
let m_runs = 0
let m_trip0 = 0
let m_trip1 = 0
let m_floor_hit = 0
* The first run looks for SAE over the whole high phase from the clock edge at 1.5 ns. Later
* runs stop 1.1 ns after the SAE instant that it found, which the slow corners push out.
let m_stop = 6.5e-9
let m_found = 0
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

  * each pass is one transient at m_level: the nominal VREF, then the bracket's far end,
  * widened once for read-1, then the halving steps
  let m_bounded = 0
  let m_pass = 0
  let m_level = m_nominal
  let m_estimate = m_nominal
  while m_pass < 16
    alterparam vref_level = $&m_level
    reset
    tran 10p $&m_stop
    let m_sense = -1
    let m_decision = 99
    let m_bitline = 99
    meas tran m_sense when v(sae)=$&m_half rise=1
    if m_sense < 0
      set m_result = "99"
      set m_rbl = "99"
      set m_instant = "-1"
    else
      let m_instant = m_sense + 1n
      let m_split = v(xcol.xsense_reset_b) - v(xcol.xsense_set_b)
      meas tran m_decision find m_split at=$&m_instant
      meas tran m_bitline find v(rbl) at=$&m_sense
      set m_result = "$&m_decision"
      set m_rbl = "$&m_bitline"
      set m_instant = "$&m_sense"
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

    if m_pass = 0
      let m_center = $m_rbl
      if m_read = 0
        if m_decision > 0
          echo margin: read-0 is wrong at the nominal VREF
          let m_failed = 1
          break
        end
        let m_upper = m_nominal
        let m_at_upper = m_decision
        let m_level = m_floor
      else
        if m_decision < 0
          echo margin: read-1 is wrong at the nominal VREF
          let m_failed = 1
          break
        end
        let m_lower = m_nominal
        let m_at_lower = m_decision
        let m_level = m_center + 0.12
      end
    else
      if m_pass = 1
        if m_read = 0
          let m_lower = m_floor
          let m_at_lower = m_decision
          * still a 0 at the floor: the margin is at least nominal less the floor
          if m_decision < 0
            let m_bounded = 1
            let m_estimate = m_floor
            break
          end
        else
          let m_upper = m_level
          let m_at_upper = m_decision
          if m_decision > 0
            let m_level = m_center + 0.5
          end
        end
      else
        if m_pass = 2
          if m_at_upper > 0
            if m_read = 1
              let m_upper = m_level
              let m_at_upper = m_decision
            end
          end
        end
        if m_pass > 2
          if m_decision * m_at_lower > 0
            let m_lower = m_estimate
            let m_at_lower = m_decision
          else
            let m_upper = m_estimate
            let m_at_upper = m_decision
          end
        end
      end
    end

    * halve the bracket once it holds a sign change, down to 4 mV
    if m_pass > 0
      if m_at_lower * m_at_upper > 0
        if m_pass > 1
          echo margin: the decision does not change across the bracket
          let m_failed = 1
          break
        end
      else
        let m_estimate = (m_lower + m_upper) / 2
        if m_upper - m_lower < 4e-3
          break
        end
        let m_level = m_estimate
        if m_pass = 1
          let m_pass = 2
        end
      end
    end
    let m_pass = m_pass + 1
  end
  if m_failed = 1
    break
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
