tap_tie: nwell drop of a compressor between two tap columns
* ============================================================================
* tap_tie.sp: nwell drop of a compressor between two taps
* ============================================================================
* The extracted udslice_tap has no well node, because Magic takes the ntap
* as a wire and merges the nwell into VDD. The lateral nwell path from the
* compressor's PMOS to each tap column is therefore modelled here from the
* kit's sheet resistance, and a tie missing from the tap layout does not move
* this figure (signoff's routed check compares the bodies instead). The
* farthest diffusion lies 7.82 um from the tap columns on either side, in an
* nwell strip 1.605 um tall (a top row, with no flipped row above to share
* the well).

.param rs_nwell = 950       $ ohm/sq, typical nwell in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
.param span     = 7.82      $ um, farthest diffusion to a tap column
.param strip    = 1.605     $ um, nwell from y = 1.305 to 2.91

* ----------------------------------------------------------------------------
* Rails and taps
* ----------------------------------------------------------------------------

vdd         vdd  0    {vdd}
xtap_left   vdd  0    udslice_tap
xtap_right  vdd  0    udslice_tap

* ----------------------------------------------------------------------------
* Compressor well
* ----------------------------------------------------------------------------
* Inputs are held low so that the compressor draws no current of its own.

xcsa        0    0    0    s    co   vdd  0  well  0  udslice_csa_static_x1
rwell_left  well vdd  {rs_nwell * span / strip}
rwell_right well vdd  {rs_nwell * span / strip}

* Current is drawn out of the well, as the collector of a parasitic npn
* would, so the well sinks below VDD.
iwell       well 0    0

* ----------------------------------------------------------------------------
* Drop at 100 uA
* ----------------------------------------------------------------------------

.dc iwell 0 100u 10u
.meas dc well_drop_mv find par('1000 * (v(vdd) - v(well))') at=100u

.end
