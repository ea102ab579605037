Input stage loop gain, fast

* Corner
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp -40
.param supply = 1.2
.param bias_current = 5n

.option rshunt=1e13 reltol=1e-4 abstol=1e-15
.include instage_cells.lib

* Supply
vdd vdd 0 {supply}

* PMOS bank, reference diode with its current sensed
xref0 ref1 d vdd vdd sg13_lv_pmos w=2u l=10u
xref1 ref_d d ref1 vdd sg13_lv_pmos w=2u l=10u
vref ref_d d 0
* Ten copies at 0.6 V
xcopy0a copy0 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy0b out d copy0 vdd sg13_lv_pmos w=2u l=10u
xcopy1a copy1 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy1b out d copy1 vdd sg13_lv_pmos w=2u l=10u
xcopy2a copy2 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy2b out d copy2 vdd sg13_lv_pmos w=2u l=10u
xcopy3a copy3 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy3b out d copy3 vdd sg13_lv_pmos w=2u l=10u
xcopy4a copy4 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy4b out d copy4 vdd sg13_lv_pmos w=2u l=10u
xcopy5a copy5 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy5b out d copy5 vdd sg13_lv_pmos w=2u l=10u
xcopy6a copy6 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy6b out d copy6 vdd sg13_lv_pmos w=2u l=10u
xcopy7a copy7 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy7b out d copy7 vdd sg13_lv_pmos w=2u l=10u
xcopy8a copy8 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy8b out d copy8 vdd sg13_lv_pmos w=2u l=10u
xcopy9a copy9 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy9b out d copy9 vdd sg13_lv_pmos w=2u l=10u
vout out 0 0.6

* Input stage, loop broken at the amplifier gate
xstage d pin sense bias vdd 0 instage_fixed
ibias bias 0 {bias_current}
lbreak pin sense 1e9
cbreak sense drive 1
vdrive drive 0 dc 0 ac 1
* Copy of the amplifier loads the pin, its drain following vg
efollow follow 0 xstage.vg 0 1
xload0 follow pin load1 0 sg13_lv_nmos w=0.15u l=10u
xload1 load1 pin load2 0 sg13_lv_nmos w=0.15u l=10u
xload2 load2 pin load3 0 sg13_lv_nmos w=0.15u l=10u
xload3 load3 pin 0 0 sg13_lv_nmos w=0.15u l=10u

* Input current and pin capacitance
iin pin 0 10n
cpin pin 0 0
.nodeset v(pin)=0.2

.control
set failed = 0
foreach cap 0 0.5p
  foreach current 10n 25n 200n
    echo input_current = $current
    echo pin_capacitance = $cap
    alter iin dc = $current
    alter cpin c = $cap
    ac dec 40 100 1e9

    * Loop gain and phase
    let loop = -v(pin) / v(sense)
    let magnitude = db(loop)
    let phase = 180 / pi * cph(loop)
    let dc_gain_db = magnitude[0]
    echo dc_gain_db = $&dc_gain_db

    * Phase margin at the first unity crossing
    let crossover_hz = 1e99
    let crossing_phase_deg = 1e99
    meas ac crossover_hz when magnitude=0 fall=1
    meas ac crossing_phase_deg find phase when magnitude=0 fall=1
    if crossing_phase_deg = 1e99
      echo ERROR: no unity crossing at $current with $cap
      set failed = 1
    else
      let phase_margin_deg = 180 + crossing_phase_deg
      echo phase_margin_deg = $&phase_margin_deg
    end
  end
end

* Stop with an error if a figure is missing
if $failed
  quit 1
end
.endc
.end
