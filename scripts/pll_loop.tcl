# ==========================================================================
# pll_loop.tcl  loop margin at a corner's 2 MHz point
# ==========================================================================
# Shared by the pll and step benches, which source measure.tcl, spice.tcl
# and search.tcl first.

source [file join [file dirname [file normalize [info script]]] loop_margin.tcl]

namespace eval pll {}

# Deck of the pump with its output held at vout and the loop filter on an
# AC probe: prints i_up and i_dn from two operating points, then runs the
# caller's analysis. setup goes ahead of the operating points.
proc pll::pump_filter_deck {vdd vout setup analysis} {
    set body [string map [list @VOUT@ $vout @VDD@ $vdd] {
xbias      ibp ibn vcm vdd 0  bias
xcp        up upb dn dnb out  ibp ibn vdd 0  cp
vvdd       vdd 0 {vdd}
vup        up  0 {vdd}
vupb       upb 0 0
vdn        dn  0 0
vdnb       dnb 0 {vdd}
vout       out 0 @VOUT@
xlf        vctl ibp vdd 0  lf
iprobe     0 vctl dc 0 ac 1
.control}]
    append body $setup
    append body [string map [list @VDD@ $vdd] {op
let i_up = i(vout)
echo "i_up = $&i_up"
alter vup dc = 0
alter vupb dc = @VDD@
alter vdn dc = @VDD@
alter vdnb dc = 0
op
let i_dn = -i(vout)
echo "i_dn = $&i_dn"}]
    append body $analysis
    append body ".endc\n"
    return $body
}

# Returns a dict: kvco (Hz/V), i_up, i_dn, icp (A), margin (deg),
# crossover (Hz). A search, pump or filter failure raises an error.
proc pll::margin_at {vdd lock} {

    # ---- VCO gain at the lock point
    lassign [search::vco_frequencies vco_gain [list [expr {$lock - 0.05}] [expr {$lock + 0.05}]]] f_minus f_plus
    if {$f_minus eq "" || $f_plus eq ""} {
        error "pll: the master does not run at lock +-50 mV"
    }
    set kvco [expr {($f_plus - $f_minus) / 0.1}]
    if {$kvco <= 0} {
        error "pll: the VCO gain is not positive"
    }

    # ---- pump current and filter impedance
    set body [pll::pump_filter_deck $vdd $lock {
set wr_singlescale
set wr_vecnames
option numdgt=9
} {
ac dec 50 1k 20meg
let z_re = real(v(vctl))
let z_im = imag(v(vctl))
wrdata filter_z.dat z_re z_im
}]
    set figures [spice::run pump_filter "pll: pump current and loop filter" $body {}]
    set i_up [spice::figure $figures i_up]
    set i_dn [spice::figure $figures i_dn]
    set icp [expr {($i_up + $i_dn) / 2.0}]
    if {$icp <= 0} {
        error "pll: the pump gives no current"
    }

    set table [measure::read_table [file join [spice::environment SIGNOFF_DIR] filter_z.dat]]
    set frequencies [measure::column $table frequency]
    set z_re [measure::column $table z_re]
    set z_im [measure::column $table z_im]
    lassign [loop::margin $frequencies $z_re $z_im $icp $kvco 2.0e6] margin crossover
    return [dict create kvco $kvco i_up $i_up i_dn $i_dn icp $icp margin $margin crossover $crossover \
                frequencies $frequencies z_re $z_re z_im $z_im]
}
