# ----------------------------------------------------------------------------
# lef.tcl  -  LEF abstract of the drawn IP, by Magic
# ----------------------------------------------------------------------------
gds readonly true
gds read build/gds/sullcvco_macro.gds
load sullcvco_macro

# every label of the top cell is a pin
select top cell
port makeall
lef write build/lef/sullcvco_macro.lef -hide
quit -noprompt
