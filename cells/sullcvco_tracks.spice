* ----------------------------------------------------------------------------
* sullcvco_tracks.spice  -  tank track resistance, macro pins to coil
* ----------------------------------------------------------------------------
* Placeholder until layout/macro.py computes it from the drawing.
.subckt sullcvco_tracks tankp tankn coilp coiln
rtrackp tankp coilp 0.1
rtrackn tankn coiln 0.1
.ends sullcvco_tracks
