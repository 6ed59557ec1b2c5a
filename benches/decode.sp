Cahrow decoder testbench

* ------------------------------------------------------------------------------
* decode.sp   One-hot word lines for every address, read and write
* ------------------------------------------------------------------------------

.include ../spice/cahrow_gates.spice
.include ../spice/cahrow_decoder.spice
.param period=14n
.csparam supply={vdd}
.csparam period={period}

* ==============================================================================
* Supplies and decoder
* ==============================================================================
vdd vdd 0 {vdd}
vin vin 0 {vdd}
vss vss 0 0

xdec a_q0 a_q1 a_q2 a_q3 rden wren
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd vss cahrow_decoder

* ==============================================================================
* Word-line loads
* ==============================================================================
* Each RWL carries the top and middle read devices of 16 cells and the
* replica cell (17 x 2 x 0.5 um), each WWL the two access devices of 16 cells
* (16 x 2 x 0.4 um). Each is one kit device of that total width with its
* source and drain at VSS, beside the wire estimate of the core netlist
* (0.2 fF/um over 17 and 16 cells of 2.6 um).
.subckt word_line_load RWL WWL VSS
xread  VSS RWL VSS VSS sg13_lv_nmos w=17u l=0.13u
xwrite VSS WWL VSS VSS sg13_lv_nmos w=12.8u l=0.13u
xcrwl  RWL VSS cparasitic c=8.84f
xcwwl  WWL VSS cparasitic c=8.32f
.ends word_line_load

xload0  rwl0  wwl0  vss word_line_load
xload1  rwl1  wwl1  vss word_line_load
xload2  rwl2  wwl2  vss word_line_load
xload3  rwl3  wwl3  vss word_line_load
xload4  rwl4  wwl4  vss word_line_load
xload5  rwl5  wwl5  vss word_line_load
xload6  rwl6  wwl6  vss word_line_load
xload7  rwl7  wwl7  vss word_line_load
xload8  rwl8  wwl8  vss word_line_load
xload9  rwl9  wwl9  vss word_line_load
xload10 rwl10 wwl10 vss word_line_load
xload11 rwl11 wwl11 vss word_line_load
xload12 rwl12 wwl12 vss word_line_load
xload13 rwl13 wwl13 vss word_line_load
xload14 rwl14 wwl14 vss word_line_load
xload15 rwl15 wwl15 vss word_line_load

* ==============================================================================
* Stimulus
* ==============================================================================
* Steps 0 to 15 read addresses 0 to 15 and steps 16 to 31 write them. Step s
* starts at the rising edge (s + 1) periods in. The enable falls at the edge
* and the address moves 0.5 ns later, as the registered address does in the
* macro. The enable rises half a period after the edge.
va0   a0_in   0 pulse(0 {vdd} {2*period+0.5n}  0.1n 0.1n {period-0.1n}   {2*period})
va1   a1_in   0 pulse(0 {vdd} {3*period+0.5n}  0.1n 0.1n {2*period-0.1n} {4*period})
va2   a2_in   0 pulse(0 {vdd} {5*period+0.5n}  0.1n 0.1n {4*period-0.1n} {8*period})
va3   a3_in   0 pulse(0 {vdd} {9*period+0.5n}  0.1n 0.1n {8*period-0.1n} {16*period})
vrden rden_in 0 pulse(0 {vdd} {1.5*period}     0.1n 0.1n {period/2-0.1n} {period} 16)
vwren wren_in 0 pulse(0 {vdd} {17.5*period}    0.1n 0.1n {period/2-0.1n} {period} 16)

xba0   a_q0 a0_in   vin vss sg13g2_buf_2
xba1   a_q1 a1_in   vin vss sg13g2_buf_2
xba2   a_q2 a2_in   vin vss sg13g2_buf_2
xba3   a_q3 a3_in   vin vss sg13g2_buf_2
xbrden rden rden_in vin vss sg13g2_buf_4
xbwren wren wren_in vin vss sg13g2_buf_4

* The figure is a count of word lines past 90% and 10% of the supply, which
* did not move at any point between reltol 1e-4 and 1e-3.
.option reltol=1e-3
.tran 0.02n {33*period} 0 1n

.control
set num_threads=1
save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
run
setplot tran1

* ==============================================================================
* One-hot check
* ==============================================================================
* A step is correct when its selected line stays above 90% of the supply
* through the second half of its low phase and all 31 others stay below 10%
* from 1 ns after its edge to the next edge, so a glitch counts too. Each
* figure is first set to a failing value, because a failed meas keeps the
* previous one.
let high = 0.9 * supply
let low = 0.1 * supply
let rows_correct = 0
foreach write 0 1
  foreach address 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let step = 16 * $write + $address
    let start = (step + 1) * period + 1n
    let middle = (step + 1.75) * period
    let stop = (step + 2) * period
    let wrong = 0
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let selected = ($row eq $address)
      if selected and ($write eq 0)
        let level = 0
        meas tran level min v(rwl$row) from=$&middle to=$&stop
        if level < high
          let wrong = wrong + 1
        end
      else
        let level = 1000
        meas tran level max v(rwl$row) from=$&start to=$&stop
        if level > low
          let wrong = wrong + 1
        end
      end
      if selected and ($write eq 1)
        let level = 0
        meas tran level min v(wwl$row) from=$&middle to=$&stop
        if level < high
          let wrong = wrong + 1
        end
      else
        let level = 1000
        meas tran level max v(wwl$row) from=$&start to=$&stop
        if level > low
          let wrong = wrong + 1
        end
      end
    end
    if wrong eq 0
      let rows_correct = rows_correct + 1
    end
  end
end
echo "rows_correct = $&rows_correct"
rusage time
.endc

.end
