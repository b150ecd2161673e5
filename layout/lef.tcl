# ----------------------------------------------------------------------------
# lef.tcl  -  LEF abstract of the drawn IP, by Magic
# ----------------------------------------------------------------------------
gds readonly true
gds read build/gds/sullcvco_macro.gds
load sullcvco_macro

# every label of the top cell is a pin
select top cell
port makeall

# Direction and use of each pin, as the datasheet's pin table gives them, so
# that a place-and-route flow takes vdd and vss as the supply and ground it
# connects and leaves the analog pins out of its signal routing.
set pins {
    vdd    {inout  power}
    vss    {inout  ground}
    iref   {input  analog}
    en     {input  signal}
    pd     {input  signal}
    code0  {input  signal}
    code1  {input  signal}
    code2  {input  signal}
    code3  {input  signal}
    vtune  {input  analog}
    tm     {input  signal}
    tsel   {input  signal}
    clk    {output signal}
    div16  {output signal}
    tclk   {output signal}
    ana    {output analog}
    tankp  {inout  analog}
    tankn  {inout  analog}
}

# A label with no row here, or a row with no label, stops the script before
# the LEF is written.
set found {}
for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
    set name [port $index name]
    if {![dict exists $pins $name]} {
        puts stderr "lef.tcl: pin $name has no direction in the table"
        exit 1
    }
    lassign [dict get $pins $name] class use
    port $name class $class
    port $name use $use
    lappend found $name
}
foreach name [dict keys $pins] {
    if {$name ni $found} {
        puts stderr "lef.tcl: the layout has no pin $name"
        exit 1
    }
}

lef write build/lef/sullcvco_macro.lef -hide
quit -noprompt
