# Table reader tests

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::tables
namespace import ::giarb::tables::*

set cases [file join $root tests cases tables]
set scratch [file join $root build tests tables]
file delete -force $scratch

set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set small sky130_fd_pr__pnp_05v5_W0p68L0p68
set large sky130_fd_pr__pnp_05v5_W3p40L3p40
set resistor sky130_fd_pr__res_xhigh_po_0p35
set other_device sky130_fd_pr__nfet_01v8

use sky130A $cases

# Compare each number of a list within a relative tolerance
customMatch close [list apply {{expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values item $actual {
        if {![string is double -strict $item] || abs($item - $value) > $tolerance * abs($value)} {
            return 0
        }
    }
    return 1
}}]

# Query helpers

proc pick {result keys} {
    lmap key $keys {dict get $result $key}
}

# Query one table at its first grid point unless told otherwise
proc nfet_vgs {args} {
    set options [dict merge {-temp 0 -l 1 -vsb 0 -vds 0.2 -gmid 14} $args]
    dict get [mos $::nfet tt {*}$options] vgs
}

proc pfet_vgs {args} {
    dict get [flicker $::pfet tt -temp 0 -l 1 {*}$args] vgs
}

proc pfet_gm_id {args} {
    dict get [flicker $::pfet tt -temp 0 -l 1 {*}$args] gm_id
}

proc flicker_vgs {args} {
    dict get [flicker $::nfet tt {*}[dict merge {-temp 0 -l 1 -gmid 16} $args]] vgs
}

proc small_vbe {args} {
    vbe $::small tt {*}[dict merge {-temp 0 -ie 1e-6} $args]
}

proc slope {args} {
    vbe_slope $::small tt {*}[dict merge [list -temp 10 -current rising_current] $args]
}

proc noise {args} {
    emitter_noise $::small tt {*}[dict merge {-temp 0 -ie 1e-8 -freq 1000} $args]
}

proc noise_rms {args} {
    emitter_noise_rms $::small tt {*}[dict merge {-temp 0 -ie 1e-8 -band {10 100000}} $args]
}

proc ohms {args} {
    resistance $::resistor tt nom {*}[dict merge {-temp 0 -l 10} $args]
}

proc pnp_pair {unit temp current} {
    list [vbe $unit tt -temp $temp -ie $current] [beta $unit tt -temp $temp -ie $current]
}

# Give 0.1 uA at 0 C, rising a decade every 100 C, so that log10 of the
# current is linear in temperature and the slope along it is exact
proc rising_current {temp} {
    expr {1e-7 * 10 ** ($temp / 100.0)}
}

# Write one table into a folder of its own and read from there
proc case_tables {case file lines} {
    global scratch
    set folder [file join $scratch $case]
    file delete -force $folder
    file mkdir [file join $folder sky130A]
    set channel [open [file join $folder sky130A $file] w]
    puts $channel [join $lines \n]
    close $channel
    use sky130A $folder
}

set resistor_file res_${resistor}_tt_nom.tbl
set resistor_lines [list \
    "# Test table written for tests/tables.test, not kit data" \
    "# kit sky130A" \
    "# device $resistor" \
    "# corner tt" \
    "# passive nom" \
    "# columns temp_c l_um r_sim_ohm r_kit_ohm" \
    "0 10 20200 21452" \
    "0 50 100200 106452" \
    "100 10 20400 16444" \
    "100 50 100400 81444"]

# Replace one line of the small resistor table
proc garbled {case index line} {
    case_tables $case $::resistor_file [lreplace $::resistor_lines $index $index $line]
}

# MOS operating points

# Each nfet grid point shifts VGS (100 C -80 mV, 8 um +40 mV, VSB 0.4 V
# +120 mV, VDS 0.8 V -20 mV), here by -0.02 + 0.0133 + 0.09 - 0.0033 = 0.08 V
# from the 0.4 V where gm/ID is 14. ID/W is 10^-6.333 * (2/3 + 1/24), gm/gds
# 20 + 40/3 + 10/6 + 10 and Cgg/W (7/6) * (1 + 7/3) fF.
test mos-1.1 {gm/ID 14 between every grid point} -body {
    pick [mos $nfet tt -temp 25 -l 2 -vsb 0.3 -vds 0.3 -gmid 14] {vgs id_w gm_id gm_gds cgg_w}
} -match close -result {{0.48 3.2877921e-7 14 45 3.8888889e-15} 1e-6}

# With the same shifts 0.4 V lies on average (0.2 - 0.08) / 0.6 = 0.2 of the
# way along each sweep
test mos-1.2 {VGS 0.4 between every grid point} -body {
    pick [mos $nfet tt -temp 25 -l 2 -vsb 0.3 -vds 0.3 -vgs 0.4] {vgs gm_id gm_gds cgg_w}
} -match close -result {{0.4 15.6 41 3.6148148e-15} 1e-6}

test mos-1.3 {ID/W blends on a log scale along the sweep} -body {
    pick [mos $nfet tt -temp 0 -l 1 -vds 0.2 -vgs 0.4] {vgs id_w gm_id gm_gds cgg_w}
} -match close -result {{0.4 4.6415888e-7 14 30 1.1666667e-15} 1e-6}

test mos-1.4 {VSB defaults to 0 V} -body {
    dict get [mos $nfet tt -temp 0 -l 1 -vds 0.2 -gmid 14] vgs
} -match close -result {0.4 1e-6}

test mos-1.5 {the VSB grid point shifts VGS by 120 mV} -body {
    nfet_vgs -vsb 0.4
} -match close -result {0.52 1e-6}

# Flicker noise

# VGS shifts by -60 mV at 100 C and +30 mV at 8 um. Svf grows eightfold along
# each sweep, so twofold a third of the way, and doubles at 100 C.
test flicker-1.1 {gm/ID 16 at 25 C and 2 um} -body {
    pick [flicker $nfet tt -temp 25 -l 2 -gmid 16] {vgs vds gm_id svf_10hz svf_1khz gamma}
} -match close -result {{0.395 0.3 16 2.5e-12 2.5e-14 0.775} 1e-6}

test flicker-1.2 {VGS 0.4 at a grid point} -body {
    pick [flicker $nfet tt -temp 0 -l 1 -vgs 0.4] {gm_id svf_10hz svf_1khz gamma}
} -match close -result {{16 2e-12 2e-14 0.7} 1e-6}

# VBE and beta

# The small unit's VBE is 0.65 V - 2 mV/C + 60 mV per decade above 1 uA,
# and its beta 5 + 0.05/C + 1 per decade above 10 nA
test vbe-1.1 {VBE at 12 C and 0.2 uA} -body {
    vbe $small tt -temp 12 -ie 2e-7
} -match close -result {0.58406180 1e-6}

test vbe-1.2 {VBE at a grid point} -body {
    vbe $small tt -temp 40 -ie 1e-7
} -match close -result {0.51 1e-6}

test beta-1.1 {beta at 12 C and 0.2 uA} -body {
    beta $small tt -temp 12 -ie 2e-7
} -match close -result {6.9010300 1e-6}

# VBE slope along a current

# Along the rising current VBE is 0.59 V - 1.4 mV/C
test slope-1.1 {slope at 10 C along a current rising with temperature} -body {
    slope -temp 10
} -match close -result {-1.4e-3 1e-6}

test slope-1.2 {one-sided slope at the low end} -body {
    slope -temp -40
} -match close -result {-1.4e-3 1e-6}

test slope-1.3 {one-sided slope at the high end} -body {
    slope -temp 80
} -match close -result {-1.4e-3 1e-6}

test slope-1.4 {one-sided slope within half a degree of the high end} -body {
    slope -temp 79.8
} -match close -result {-1.4e-3 1e-6}

test slope-1.5 {slope at a constant current is the table's -2 mV/C} -body {
    slope -current {apply {{temp} {return 1e-6}}}
} -match close -result {-2e-3 1e-6}

# Emitter noise

# The noise power at 0 C and 10 nA is 1e-21/f A^2/Hz up to 1 kHz and flat
# at 1e-24 A^2/Hz above. The density doubles at 100 C and grows tenfold
# at 1 uA, so at 25 C it gains 2^0.25 and at 40 nA a factor of 2.
test noise-1.1 {density at 25 C, 40 nA and 20 Hz} -body {
    noise -temp 25 -ie 4e-8 -freq 20
} -match close -result {1.6817928e-11 1e-6}

test noise-1.2 {density between two frequencies is a power law} -body {
    noise -freq 100
} -match close -result {3.1622777e-12 1e-6}

test noise-1.3 {density between two currents on a log scale} -body {
    noise -ie 4e-8
} -match close -result {2e-12 1e-6}

test noise-1.4 {density between two temperatures} -body {
    noise -temp 25
} -match close -result {1.1892071e-12 1e-6}

test rms-1.1 {noise over the whole table} -body {
    noise_rms
} -match close -result {3.2187757e-10 1e-6}

test rms-1.2 {noise at 25 C and 40 nA from 100 Hz to 10 kHz} -body {
    noise_rms -temp 25 -ie 4e-8 -band {100 10000}
} -match close -result {2.5285782e-10 1e-6}

# Resistance

# The simulated segment is 2000 Ohm/um + 200 Ohm + 2 Ohm/C, with 1000 Ohm
# more at 20 um and 500 Ohm more at 20 C. The kit's figure is a 2000 Ohm/um
# body and two 100 Ohm heads at their coefficients, about 25 C.
test res-1.1 {simulated resistance at 40 C and 30 um} -body {
    resistance $resistor tt nom -temp 40 -l 30 -model sim
} -match close -result {61321.667 1e-6}

test res-1.2 {kit resistance at 40 C and 30 um} -body {
    resistance $resistor tt nom -temp 40 -l 30 -model kit
} -match close -result {57948.8 1e-6}

test res-1.3 {the model defaults to the simulation} -body {
    resistance $resistor tt nom -temp 40 -l 30
} -match close -result {61321.667 1e-6}

test res-1.4 {both models at a grid point} -body {
    list [ohms -temp 20 -l 20] [ohms -temp 20 -l 20 -model kit]
} -match close -result {{41740 40700.4} 1e-9}

test kit-1.1 {coefficients from the header} -body {
    set coefficients [kit_coefficients $resistor tt nom]
    list [dict keys $coefficients] [lmap value [dict values $coefficients] {expr {double($value)}}]
} -result {{body_tc1 body_tc2 body_tnom head_tc1 head_tc2 head_tnom head_ohm} {-0.0025 0.0 25.0 -0.0004 0.0 25.0 100.0}}

# Integration

test integrate-1.1 {a flat density gives density times bandwidth} -body {
    integrate {10 1000} {4e-24 4e-24} 10 1000
} -match close -result {3.96e-21 1e-9}

test integrate-1.2 {a flat density over a band between the points} -body {
    integrate {10 1000} {4e-24 4e-24} 100 500
} -match close -result {1.6e-21 1e-9}

test integrate-1.3 {a 1/f density gives K ln(f2/f1)} -body {
    integrate {10 100 1000} {1e-20 1e-21 1e-22} 10 1000
} -match close -result {4.6051702e-19 1e-6}

test integrate-1.4 {a 1/f density over a band across a point} -body {
    integrate {10 100 1000} {1e-20 1e-21 1e-22} 20 500
} -match close -result {3.2188758e-19 1e-6}

test integrate-1.5 {a density falling as 1/f^2} -body {
    integrate {10 100} {1e-20 1e-22} 10 100
} -match close -result {9e-20 1e-9}

test integrate-1.6 {a density rising as f} -body {
    integrate {10 100} {1e-22 1e-21} 10 100
} -match close -result {4.95e-20 1e-9}

test integrate-1.7 {a 1/f stretch then a flat one, over part of each} -body {
    integrate {10 1000 100000} {1e-22 1e-24 1e-24} 100 10000
} -match close -result {1.1302585e-20 1e-6}

test integrate-1.8 {whole-number densities are not divided as integers} -body {
    integrate {1 10} {10 1} 1 10
} -match close -result {23.025851 1e-6}

# Bracketing on a grid

# The resistor table has three lengths and three temperatures, with a bump
# at the middle one of each, so a wrong pair of grid points shows
test bracket-1.1 {a length in the lower interval} -body {
    ohms -l 14
} -match close -result {28600 1e-9}

test bracket-1.2 {a length in the upper interval} -body {
    ohms -l 44
} -match close -result {88400 1e-9}

test bracket-1.3 {a temperature in the lower interval} -body {
    ohms -temp 5
} -match close -result {20335 1e-9}

test bracket-1.4 {a temperature in the upper interval} -body {
    ohms -temp 80
} -match close -result {20485 1e-9}

test bracket-2.1 {a query on axes of one point each} -body {
    dict get [mos $pfet tt -temp 27 -l 0.5 -vds 0.9 -gmid 14] vgs
} -match close -result {0.4 1e-6}

test bracket-2.2 {a query off an axis of one point is refused} -body {
    mos $pfet tt -temp 27.001 -l 0.5 -vds 0.9 -gmid 14
} -returnCodes error -match glob \
    -result "temperature 27.001 is outside the table's * (*/mos_${pfet}_tt.tbl)"

# Four-point windows

# The large unit follows the small unit's law on five temperatures and five
# currents, but VBE is raised at the highest of each and beta at the lowest,
# so an answer shows whether its four-point window held a raised point
# (weighted 0.3125 or -0.0625 halfway between points).
foreach {name about temp current expected} {
    window-1.1 {first temperature interval} -20 1e-6 {0.69 11}
    window-1.2 {second temperature interval} 20 1e-6 {0.61 7}
    window-1.3 {third temperature interval} 60 1e-6 {0.529 10}
    window-1.4 {last temperature interval} 100 1e-6 {0.455 12}
    window-2.1 {first current interval} 40 -7.5 {0.48 17.5}
    window-2.2 {second current interval} 40 -6.5 {0.54 6.5}
    window-2.3 {third current interval} 40 -5.5 {0.598 9.5}
    window-2.4 {last current interval} 40 -4.5 {0.67 10.5}
} {
    if {[string match window-2.* $name]} {
        set current [expr {10 ** $current}]
    }
    test $name "VBE and beta in the $about" -body {
        pnp_pair $large $temp $current
    } -match close -result [list $expected 1e-6]
}

# Crossings of a sweep

# The pfet flicker sweep's gm/ID rises from 20 to 30, falls to 4 and rises
# to 6, so most values are met twice
test along-1.1 {gm/ID met twice is taken at the later crossing} -body {
    pick [flicker $pfet tt -temp 0 -l 1 -gmid 25] {vgs svf_10hz gamma}
} -match close -result {{0.2375 1.6817928e-11 0.61875} 1e-6}

test along-1.2 {the later crossing also when it lies on a rising stretch} -body {
    pfet_vgs -gmid 5.5
} -match close -result {0.575 1e-6}

test along-1.3 {the largest gm/ID, inside the sweep, is accepted} -body {
    pfet_vgs -gmid 30
} -match close -result {0.1 1e-9}

test along-1.4 {just above the largest gm/ID is refused} -body {
    pfet_vgs -gmid 30.001
} -returnCodes error -match glob \
    -result "gm/ID 30.001 is above the table's largest 30 (*/flicker_${pfet}_tt.tbl)"

test along-1.5 {the smallest gm/ID, before the end of the sweep, is accepted} -body {
    pfet_vgs -gmid 4
} -match close -result {0.5 1e-9}

test along-1.6 {just below the smallest gm/ID is refused} -body {
    pfet_vgs -gmid 3.999
} -returnCodes error -match glob \
    -result "gm/ID 3.999 is below the table's smallest 4 (*/flicker_${pfet}_tt.tbl)"

test along-1.7 {the largest VGS, at the end of the sweep, is accepted} -body {
    pfet_gm_id -vgs 0.6
} -match close -result {6 1e-9}

test along-1.8 {just above the largest VGS is refused} -body {
    pfet_gm_id -vgs 0.6001
} -returnCodes error -match glob \
    -result "VGS 0.6001 is above the table's largest 0.6 (*/flicker_${pfet}_tt.tbl)"

test along-1.9 {the smallest VGS, at the start of the sweep, is accepted} -body {
    pfet_gm_id -vgs 0
} -match close -result {20 1e-9}

test along-1.10 {just below the smallest VGS is refused} -body {
    pfet_gm_id -vgs -0.001
} -returnCodes error -match glob \
    -result "VGS -0.001 is below the table's smallest 0 (*/flicker_${pfet}_tt.tbl)"

test along-2.1 {a sweep printed in whole numbers is read as real numbers} -body {
    set lines [list "# Test table written for tests/tables.test, not kit data" \
        "# kit sky130A" "# device $nfet" "# corner tt" "# finger_um 4" \
        "# columns temp_c l_um vds_v vgs_v id_w_a_per_um gm_id_per_v svf_10hz_v2um2_per_hz svf_1khz_v2um2_per_hz gamma"]
    foreach temp {0 100} {
        foreach length {1 8} {
            lappend lines "$temp $length 0.3 0.2 1e-7 18 1e-12 1e-14 1" \
                "$temp $length 0.3 0.8 1e-5 6 1e-12 1e-14 1"
        }
    }
    case_tables along-2.1 flicker_${nfet}_tt.tbl $lines
    flicker_vgs -gmid 14
} -cleanup {
    use sky130A $cases
} -match close -result {0.4 1e-6}

# Edges of each axis

foreach {name about command outcome} {
    edge-1.1 {MOS temperature just below the table} {nfet_vgs -temp -0.001}
        {error {temperature -0.001 is outside the table's * (*/mos_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-1.2 {MOS temperature at the low end} {nfet_vgs -temp 0} {value 0.4}
    edge-1.3 {MOS temperature at the high end} {nfet_vgs -temp 100} {value 0.32}
    edge-1.4 {MOS temperature just above the table} {nfet_vgs -temp 100.001}
        {error {temperature 100.001 is outside the table's * (*/mos_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-1.5 {MOS temperature past the high end by less than the slack} {nfet_vgs -temp 100.00000001}
        {value 0.32}
    edge-1.6 {MOS length just below the table} {nfet_vgs -l 0.999}
        {error {length 0.999 is outside the table's * (*/mos_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-1.7 {MOS length at the low end} {nfet_vgs -l 1} {value 0.4}
    edge-1.8 {MOS length at the high end} {nfet_vgs -l 8} {value 0.44}
    edge-1.9 {MOS length just above the table} {nfet_vgs -l 8.001}
        {error {length 8.001 is outside the table's * (*/mos_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-1.10 {VSB just below the table} {nfet_vgs -vsb -0.001}
        {error {VSB -0.001 is outside the table's * (*/mos_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-1.11 {VSB at the low end} {nfet_vgs -vsb 0} {value 0.4}
    edge-1.12 {VSB at the high end} {nfet_vgs -vsb 0.4} {value 0.52}
    edge-1.13 {VSB just above the table} {nfet_vgs -vsb 0.401}
        {error {VSB 0.401 is outside the table's * (*/mos_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-1.14 {VDS just below the table} {nfet_vgs -vds 0.199}
        {error {VDS 0.199 is outside the table's * (*/mos_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-1.15 {VDS at the low end} {nfet_vgs -vds 0.2} {value 0.4}
    edge-1.16 {VDS at the high end} {nfet_vgs -vds 0.8} {value 0.38}
    edge-1.17 {VDS just above the table} {nfet_vgs -vds 0.801}
        {error {VDS 0.801 is outside the table's * (*/mos_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-1.18 {gm/ID just above the sweep} {nfet_vgs -gmid 18.001}
        {error {gm/ID 18.001 is above the table's largest 18 (*/mos_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-1.19 {gm/ID at the top of the sweep} {nfet_vgs -gmid 18} {value 0.2}
    edge-1.20 {gm/ID at the bottom of the sweep} {nfet_vgs -gmid 6} {value 0.8}
    edge-1.21 {gm/ID just below the sweep} {nfet_vgs -gmid 5.999}
        {error {gm/ID 5.999 is below the table's smallest 6 (*/mos_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-2.1 {flicker temperature just below the table} {flicker_vgs -temp -0.001}
        {error {temperature -0.001 is outside the table's * (*/flicker_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-2.2 {flicker temperature at the low end} {flicker_vgs -temp 0} {value 0.4}
    edge-2.3 {flicker temperature at the high end} {flicker_vgs -temp 100} {value 0.34}
    edge-2.4 {flicker temperature just above the table} {flicker_vgs -temp 100.001}
        {error {temperature 100.001 is outside the table's * (*/flicker_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-2.5 {flicker length just below the table} {flicker_vgs -l 0.999}
        {error {length 0.999 is outside the table's * (*/flicker_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-2.6 {flicker length at the low end} {flicker_vgs -l 1} {value 0.4}
    edge-2.7 {flicker length at the high end} {flicker_vgs -l 8} {value 0.43}
    edge-2.8 {flicker length just above the table} {flicker_vgs -l 8.001}
        {error {length 8.001 is outside the table's * (*/flicker_sky130_fd_pr__nfet_01v8_lvt_tt.tbl)}}
    edge-3.1 {VBE temperature just below the table} {small_vbe -temp -40.001}
        {error {temperature -40.001 is outside the table's * (*/vbe_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-3.2 {VBE temperature at the low end} {small_vbe -temp -40} {value 0.73}
    edge-3.3 {VBE temperature at the high end} {small_vbe -temp 80} {value 0.49}
    edge-3.4 {VBE temperature just above the table} {small_vbe -temp 80.001}
        {error {temperature 80.001 is outside the table's * (*/vbe_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-3.5 {VBE current just below the table} {small_vbe -ie 9.99e-9}
        {error {current 9.99e-9 is outside the table's * (*/vbe_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-3.6 {VBE current at the low end} {small_vbe -ie 1e-8} {value 0.53}
    edge-3.7 {VBE current at the high end} {small_vbe -ie 1e-5} {value 0.71}
    edge-3.8 {VBE current just above the table} {small_vbe -ie 1.001e-5}
        {error {current 1.001e-5 is outside the table's * (*/vbe_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-4.1 {slope temperature just below the table} {slope -temp -40.001}
        {error {temperature -40.001 is outside the table's * (*/vbe_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-4.2 {slope temperature just above the table} {slope -temp 80.001}
        {error {temperature 80.001 is outside the table's * (*/vbe_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-4.3 {slope current just below the table} {slope -current {apply {{temp} {return 9.99e-9}}}}
        {error {current 9.99e-9 is outside the table's * (*/vbe_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-4.4 {slope current at the low end} {slope -current {apply {{temp} {return 1e-8}}}} {value -2e-3}
    edge-5.1 {noise temperature just below the table} {noise -temp -0.001}
        {error {temperature -0.001 is outside the table's * (*/pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-5.2 {noise temperature at the low end} {noise -temp 0} {value 1e-12}
    edge-5.3 {noise temperature at the high end} {noise -temp 100} {value 2e-12}
    edge-5.4 {noise temperature just above the table} {noise -temp 100.001}
        {error {temperature 100.001 is outside the table's * (*/pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-5.5 {noise current just below the table} {noise -ie 9.99e-9}
        {error {current 9.99e-9 is outside the table's * (*/pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-5.6 {noise current at the low end} {noise -ie 1e-8} {value 1e-12}
    edge-5.7 {noise current at the high end} {noise -ie 1e-6} {value 1e-11}
    edge-5.8 {noise current just above the table} {noise -ie 1.001e-6}
        {error {current 1.001e-6 is outside the table's * (*/pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-5.9 {noise frequency just below the table} {noise -freq 9.99}
        {error {frequency 9.99 is outside the table's * (*/pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-5.10 {noise frequency at the low end} {noise -freq 10} {value 1e-11}
    edge-5.11 {noise frequency at the high end} {noise -freq 100000} {value 1e-12}
    edge-5.12 {noise frequency just above the table} {noise -freq 100001}
        {error {frequency 100001 is outside the table's * (*/pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-6.1 {rms temperature just below the table} {noise_rms -temp -0.001}
        {error {temperature -0.001 is outside the table's * (*/pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-6.2 {rms temperature at the high end} {noise_rms -temp 100} {value 6.4375514e-10}
    edge-6.3 {rms temperature just above the table} {noise_rms -temp 100.001}
        {error {temperature 100.001 is outside the table's * (*/pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-6.4 {rms current just below the table} {noise_rms -ie 9.99e-9}
        {error {current 9.99e-9 is outside the table's * (*/pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-6.5 {rms current at the high end} {noise_rms -ie 1e-6} {value 3.2187757e-9}
    edge-6.6 {rms current just above the table} {noise_rms -ie 1.001e-6}
        {error {current 1.001e-6 is outside the table's * (*/pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl)}}
    edge-6.7 {rms band starting just below the table} {noise_rms -band {9.99 100000}}
        {error {*9.99*pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl*}}
    edge-6.8 {rms band at both ends of the table} {noise_rms -band {10 100000}} {value 3.2187757e-10}
    edge-6.9 {rms band ending just above the table} {noise_rms -band {10 100001}}
        {error {*100001*pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt.tbl*}}
    edge-7.1 {resistor temperature just below the table} {ohms -temp -0.001}
        {error {temperature -0.001 is outside the table's * (*/res_sky130_fd_pr__res_xhigh_po_0p35_tt_nom.tbl)}}
    edge-7.2 {resistor temperature at the low end} {ohms -temp 0} {value 20200}
    edge-7.3 {resistor temperature at the high end} {ohms -temp 100} {value 20400}
    edge-7.4 {resistor temperature just above the table} {ohms -temp 100.001}
        {error {temperature 100.001 is outside the table's * (*/res_sky130_fd_pr__res_xhigh_po_0p35_tt_nom.tbl)}}
    edge-7.5 {resistor length just below the table} {ohms -l 9.999}
        {error {length 9.999 is outside the table's * (*/res_sky130_fd_pr__res_xhigh_po_0p35_tt_nom.tbl)}}
    edge-7.6 {resistor length at the low end} {ohms -l 10} {value 20200}
    edge-7.7 {resistor length at the high end} {ohms -l 50} {value 100200}
    edge-7.8 {resistor length just above the table} {ohms -l 50.001}
        {error {length 50.001 is outside the table's * (*/res_sky130_fd_pr__res_xhigh_po_0p35_tt_nom.tbl)}}
} {
    lassign $outcome kind expected
    if {$kind eq "value"} {
        test $name "$about is accepted" -body $command \
            -match close -result [list $expected 1e-6]
    } else {
        test $name "$about is refused, naming the table" -body $command \
            -returnCodes error -match glob -result $expected
    }
}

# Refuse a kit or folder

test refuse-1.1 {an unknown kit is refused} -body {
    use nokit $cases
} -returnCodes error -match glob -result {unknown kit "nokit": Giarb has tables for sky130A only}

test refuse-1.2 {a missing folder is refused} -body {
    use sky130A [file join $scratch none]
} -returnCodes error -match glob -result {no tables for sky130A in */build/tests/tables/none*}

test refuse-1.3 {a refused choice keeps the tables in use} -body {
    catch {use nokit $cases}
    catch {use sky130A [file join $scratch none]}
    nfet_vgs
} -match close -result {0.4 1e-6}

test refuse-1.4 {a query before any kit is chosen is refused} -body {
    set child [interp create]
    try {
        $child eval [list set auto_path $auto_path]
        $child eval {package require giarb::tables}
        $child eval [list giarb::tables::mos $nfet tt -temp 0 -l 1 -vds 0.2 -gmid 14]
    } finally {
        interp delete $child
    }
} -returnCodes error -match glob -result {no kit chosen*}

# Refuse a missing or broken table

test refuse-2.1 {a missing table is refused} -body {
    mos $pfet ss -temp 27 -l 0.5 -vds 0.9 -gmid 14
} -returnCodes error -match glob -result "table */mos_${pfet}_ss.tbl not found*"

test refuse-2.2 {a missing resistor table of another passive corner is refused} -body {
    resistance $resistor tt low -temp 0 -l 10
} -returnCodes error -match glob -result "table */res_${resistor}_tt_low.tbl not found*"

foreach {name about line value} {
    refuse-2.3 {a word} {0 50 abc 106452} abc
    refuse-2.4 {a hex value} {0 50 0x10 106452} 0x10
    refuse-2.5 {inf} {0 50 inf 106452} inf
    refuse-2.6 {nan} {0 50 nan 106452} nan
    refuse-2.7 {an exponent without digits} {0 50 1e 106452} 1e
} {
    test $name "a table line holding $about is refused" -body {
        garbled $name 7 $line
        ohms -l 50
    } -cleanup {
        use sky130A $cases
    } -returnCodes error -match glob -result "*/$resistor_file:8: unreadable value \"$value\""
}

test refuse-2.8 {a table line with too few values is refused} -body {
    garbled refuse-2.8 7 {0 50 100200}
    ohms -l 50
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file:8: 3 values, expected 4"

# Leading zeros make expr read an integer as octal, 010 as eight
test refuse-2.9 {a table line holding 010 is refused} -body {
    garbled refuse-2.9 7 {0 50 010 106452}
    ohms -l 50
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file:8: unreadable value \"010\""

test refuse-2.10 {a table without a columns line is refused} -body {
    case_tables refuse-2.10 $resistor_file [lreplace $resistor_lines 5 5]
    ohms
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file:6: data before the columns line"

test refuse-2.11 {a header without a columns line or data is refused} -body {
    case_tables refuse-2.11 $resistor_file [lrange $resistor_lines 0 4]
    ohms
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file: no columns line"

test refuse-2.12 {a table without data is refused} -body {
    case_tables refuse-2.12 $resistor_file [lrange $resistor_lines 0 5]
    ohms
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file: no data"

test refuse-2.13 {a table of another kit is refused} -body {
    garbled refuse-2.13 1 {# kit nokit}
    ohms
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file: the table is not of kit sky130A"

test refuse-2.14 {a table without a kit line is refused} -body {
    case_tables refuse-2.14 $resistor_file [lreplace $resistor_lines 1 1]
    ohms
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file: the table is not of kit sky130A"

test refuse-2.15 {a grid with a hole is refused} -body {
    case_tables refuse-2.15 $resistor_file [lrange $resistor_lines 0 end-1]
    ohms
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file: the grid has 3 of its 4 points"

test refuse-2.16 {a header without the head resistance is refused} -body {
    case_tables refuse-2.16 $resistor_file [linsert $resistor_lines 5 \
        "# body_tc1 -2.5e-03" "# body_tc2 0" "# body_tnom 25" \
        "# head_tc1 -4e-04" "# head_tc2 0" "# head_tnom 25"]
    kit_coefficients $resistor tt nom
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file: the header gives no number for head_ohm"

test refuse-2.17 {a VBE table of three temperatures is refused} -body {
    set lines [list "# Test table written for tests/tables.test, not kit data" \
        "# kit sky130A" "# device $small" "# corner tt" "# columns temp_c ie_a vbe_v beta"]
    foreach temp {0 40 80} {
        foreach current {1e-8 1e-7 1e-6 1e-5} {
            lappend lines "$temp $current 0.6 5.0"
        }
    }
    case_tables refuse-2.17 vbe_${small}_tt.tbl $lines
    small_vbe
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/vbe_${small}_tt.tbl: the temperature axis has fewer than four points"

test refuse-2.18 {a noise table with a density of zero is refused} -body {
    case_tables refuse-2.18 pnpnoise_${small}_tt.tbl [list \
        "# Test table written for tests/tables.test, not kit data" \
        "# kit sky130A" "# device $small" "# corner tt" \
        "# columns temp_c ie_a in_10hz_a_per_rthz in_1000hz_a_per_rthz" \
        "0 1e-08 1e-11 1e-12" "0 1e-06 1e-10 0" "100 1e-08 2e-11 2e-12" "100 1e-06 2e-10 2e-11"]
    noise -ie 1e-6
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/pnpnoise_${small}_tt.tbl: a noise density that is not above zero"

test refuse-2.19 {a value past the floating-point range is refused} -body {
    garbled refuse-2.19 7 {0 50 1e999 106452}
    ohms -temp 0 -l 50
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file:8: unreadable value \"1e999\""

test refuse-2.20 {a comment line of one word is passed over} -body {
    case_tables refuse-2.20 $resistor_file [linsert $resistor_lines 6 "# note" "#"]
    ohms -temp 0 -l 50
} -cleanup {
    use sky130A $cases
} -match close -result {100200 1e-9}

test refuse-2.21 {a repeated grid point is refused} -body {
    case_tables refuse-2.21 $resistor_file [linsert $resistor_lines 7 "0 10 20300 21500"]
    ohms -temp 0 -l 50
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file: some grid points repeat*"

test refuse-2.22 {noise columns whose frequencies fall are refused} -body {
    case_tables refuse-2.22 pnpnoise_${small}_tt.tbl [list \
        "# Test table written for tests/tables.test, not kit data" \
        "# kit sky130A" "# device $small" "# corner tt" \
        "# columns temp_c ie_a in_1000hz_a_per_rthz in_10hz_a_per_rthz" \
        "0 1e-08 1e-12 1e-11" "0 1e-06 1e-11 1e-10" "100 1e-08 2e-12 2e-11" "100 1e-06 2e-11 2e-10"]
    noise -ie 1e-6
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/pnpnoise_${small}_tt.tbl: the frequency columns do not rise"

test refuse-2.23 {a table without a column that the query reads is refused} -body {
    case_tables refuse-2.23 $resistor_file [lreplace $resistor_lines 5 5 "# columns temp_c l_um r_sim_ohm r_body_ohm"]
    ohms -temp 0 -l 50 -model kit
} -cleanup {
    use sky130A $cases
} -returnCodes error -match glob -result "*/$resistor_file: no column r_kit_ohm"

# Refuse unknown names

foreach {name kind command} {
    refuse-3.1 mos {mos $other_device tt -temp 0 -l 1 -vds 0.2 -gmid 14}
    refuse-3.2 flicker {flicker $other_device tt -temp 0 -l 1 -gmid 16}
    refuse-3.3 vbe {vbe $other_device tt -temp 0 -ie 1e-6}
    refuse-3.4 beta {beta $other_device tt -temp 0 -ie 1e-6}
    refuse-3.5 vbe_slope {vbe_slope $other_device tt -temp 10 -current rising_current}
    refuse-3.6 emitter_noise {emitter_noise $other_device tt -temp 0 -ie 1e-8 -freq 1000}
    refuse-3.7 emitter_noise_rms {emitter_noise_rms $other_device tt -temp 0 -ie 1e-8 -band {10 100000}}
    refuse-3.8 resistance {resistance $other_device tt nom -temp 0 -l 10}
    refuse-3.9 kit_coefficients {kit_coefficients $other_device tt nom}
} {
    test $name "$kind refuses an unknown device" -body $command \
        -returnCodes error -match glob -result {unknown device "sky130_fd_pr__nfet_01v8": expected one of *}
}

foreach {name kind command} {
    refuse-3.10 mos {mos $nfet typ -temp 0 -l 1 -vds 0.2 -gmid 14}
    refuse-3.11 flicker {flicker $nfet typ -temp 0 -l 1 -gmid 16}
    refuse-3.12 vbe {vbe $small typ -temp 0 -ie 1e-6}
    refuse-3.13 beta {beta $small typ -temp 0 -ie 1e-6}
    refuse-3.14 vbe_slope {vbe_slope $small typ -temp 10 -current rising_current}
    refuse-3.15 emitter_noise {emitter_noise $small typ -temp 0 -ie 1e-8 -freq 1000}
    refuse-3.16 emitter_noise_rms {emitter_noise_rms $small typ -temp 0 -ie 1e-8 -band {10 100000}}
    refuse-3.17 resistance {resistance $resistor typ nom -temp 0 -l 10}
    refuse-3.18 kit_coefficients {kit_coefficients $resistor typ nom}
} {
    test $name "$kind refuses an unknown corner" -body $command \
        -returnCodes error -match glob -result {unknown corner "typ": expected one of tt ss ff sf fs}
}

test refuse-3.19 {resistance refuses an unknown passive corner} -body {
    resistance $resistor tt typical -temp 0 -l 10
} -returnCodes error -match glob -result {unknown passive corner "typical": expected one of nom low high}

test refuse-3.20 {kit_coefficients refuses an unknown passive corner} -body {
    kit_coefficients $resistor tt typical
} -returnCodes error -match glob -result {unknown passive corner "typical": expected one of nom low high}

# Refuse bad options

foreach {name about command message} {
    refuse-4.1 {an unknown option} {nfet_vgs -width 4}
        {unknown option "-width": expected -temp, -l, -vds, *}
    refuse-4.2 {an option without its dash} {mos $nfet tt temp 0 -l 1 -vds 0.2 -gmid 14}
        {unknown option "temp"*}
    refuse-4.3 {an option without its value} {mos $nfet tt -temp 0 -l 1 -vds 0.2 -gmid}
        {options must come in pairs*}
    refuse-4.4 {a MOS query without -vds} {mos $nfet tt -temp 0 -l 1 -gmid 14}
        {-vds is missing}
    refuse-4.5 {a flicker query without -l} {flicker $nfet tt -temp 0 -gmid 16}
        {-l is missing}
    refuse-4.6 {a VBE query without -temp} {vbe $small tt -ie 1e-6}
        {-temp is missing}
    refuse-4.7 {a slope query without -current} {vbe_slope $small tt -temp 10}
        {-current is missing}
    refuse-4.8 {a noise query without -freq} {emitter_noise $small tt -temp 0 -ie 1e-8}
        {-freq is missing}
    refuse-4.9 {an rms query without -band} {emitter_noise_rms $small tt -temp 0 -ie 1e-8}
        {-band is missing}
    refuse-4.10 {a resistance query without -l} {resistance $resistor tt nom -temp 0}
        {-l is missing}
    refuse-4.11 {a word for a temperature} {nfet_vgs -temp abc}
        {-temp must be a number, got "abc"}
    refuse-4.12 {a hex length} {nfet_vgs -l 0x8}
        {-l must be a number, got "0x8"}
    refuse-4.13 {an empty required value} {noise -freq {}}
        {-freq must be a number, got ""}
    refuse-4.14 {an empty VSB} {nfet_vgs -vsb {}}
        {-vsb must be a number, got ""}
    refuse-4.15 {a gm/ID of nan} {nfet_vgs -gmid nan}
        {-gmid must be a number, got "nan"}
    refuse-4.16 {an unknown model} {ohms -model typ}
        {-model must be one of sim, kit, got "typ"}
    refuse-4.17 {an empty model} {ohms -model {}}
        {-model must be one of sim, kit, got ""}
    refuse-4.18 {a band of one number} {noise_rms -band 100}
        {-band must be two numbers, got "100"}
    refuse-4.19 {a band with a word} {noise_rms -band {low 100}}
        {-band must be a number, got "low"}
    refuse-4.20 {an empty current command} {slope -current {}}
        {-current must be a command prefix, got ""}
    refuse-4.21 {a current command that gives a word} {slope -current {apply {{temp} {return none}}}}
        {the current command gave "none" at 9.5 C, not a number}
    refuse-4.22 {a MOS query with both -gmid and -vgs} {nfet_vgs -vgs 0.4}
        {give exactly one of -gmid and -vgs}
    refuse-4.23 {a MOS query with neither -gmid nor -vgs} {mos $nfet tt -temp 0 -l 1 -vds 0.2}
        {give exactly one of -gmid and -vgs}
    refuse-4.24 {a flicker query with both -gmid and -vgs} {flicker_vgs -vgs 0.4}
        {give exactly one of -gmid and -vgs}
    refuse-4.25 {a flicker query with neither -gmid nor -vgs} {flicker $nfet tt -temp 0 -l 1}
        {give exactly one of -gmid and -vgs}
} {
    test $name "$about is refused" -body $command \
        -returnCodes error -match glob -result $message
}

test refuse-4.26 {a temperature of 010 is refused} -body {
    nfet_vgs -temp 010
} -returnCodes error -match glob -result {-temp must be a number, got "010"}

# Refuse a bad integration

foreach {name about command message} {
    refuse-5.1 {a band below the points} {integrate {10 1000} {1e-24 1e-24} 1 5}
        {integrate: the band 1 to 5 leaves the points' 10 to 1000}
    refuse-5.2 {a band across the low end} {integrate {10 1000} {1e-24 1e-24} 9.99 100}
        {integrate: the band 9.99 to 100 leaves the points' 10 to 1000}
    refuse-5.3 {a band across the high end} {integrate {10 1000} {1e-24 1e-24} 100 1000.01}
        {integrate: the band 100 to 1000.01 leaves the points' 10 to 1000}
    refuse-5.4 {a band above the points} {integrate {10 1000} {1e-24 1e-24} 2000 5000}
        {integrate: the band 2000 to 5000 leaves the points' 10 to 1000}
    refuse-5.5 {frequencies that fall midway} {integrate {10 1000 100 10000} {1e-24 1e-24 1e-24 1e-24} 10 10000}
        {integrate: frequencies must rise*}
    refuse-5.6 {frequencies that fall throughout} {integrate {1000 100 10} {1e-24 1e-24 1e-24} 10 1000}
        {integrate: frequencies must rise*}
    refuse-5.7 {a density of zero} {integrate {10 100 1000} {1e-24 0 1e-24} 10 1000}
        {integrate: * densities must be above zero}
    refuse-5.8 {a negative density} {integrate {10 100 1000} {1e-24 1e-24 -1e-24} 10 1000}
        {integrate: * densities must be above zero}
    refuse-5.9 {a word for a frequency} {integrate {10 ten} {1e-24 1e-24} 10 100}
        {integrate: "ten" is not a number}
    refuse-5.10 {a word for a density} {integrate {10 100} {1e-24 low} 10 100}
        {integrate: "low" is not a number}
    refuse-5.11 {a word for a band end} {integrate {10 100} {1e-24 1e-24} 10 top}
        {integrate: "top" is not a number}
    refuse-5.12 {a band that falls} {integrate {10 100} {1e-24 1e-24} 100 10}
        {integrate: the band must rise from above zero, got 100 to 10}
    refuse-5.13 {a band from zero} {integrate {10 100} {1e-24 1e-24} 0 100}
        {integrate: the band must rise from above zero, got 0 to 100}
    refuse-5.14 {more frequencies than densities} {integrate {10 100 1000} {1e-24 1e-24} 10 100}
        {integrate: needs two or more frequencies, each with one density}
    refuse-5.15 {a single point} {integrate {10} {1e-24} 10 10}
        {integrate: needs two or more frequencies, each with one density}
} {
    test $name "integrate refuses $about" -body $command \
        -returnCodes error -match glob -result $message
}

cleanupTests
