# Synthesis onto sky130_fd_sc_hd cells

# Read the arguments
if {[llength $argv] < 4 || [lsearch -exact $argv --] < 2} {
    error "usage: tcl tools/gates.tcl TOP OUT.v \[OUTPUT_BUFFER\] -- RTL..."
}
set split [lsearch -exact $argv --]
set top [lindex $argv 0]
set out [lindex $argv 1]
set buffer [lrange $argv 2 [expr {$split - 1}]]
set sources [lrange $argv [expr {$split + 1}] end]

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
    error "gates: no Liberty at $liberty"
}

# Cells kept out of the mapping
# Every kit cell has a SPICE model, so the list holds the kinds that a plain synchronous netlist
# must not get: power and isolation cells, latches, clock gates, scan and set flops, three-state
# drivers, ties (constants go to the rails), delay lines, probes and fillers.
set dont_use {}
foreach pattern {
    *lpflow* *probe* *tap* *decap* *fill* *diode* *conb* *macro* *dly* *clkdlybuf*
    *__dl* *__sdl* *__sdf* *__sed* *__dfbb* *__dfs* *__dfrbp* *__dfxbp* *__dfrtn* *__edf*
    *__ebufn* *__einv* *__clkinv* *__clkbuf*
} {
    lappend dont_use -dont_use $pattern
}

# Read and flatten the design
yosys read_liberty -lib $liberty
yosys read_slang {*}$sources
yosys synth -top $top -flatten

# Map flops and logic
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Buffer every output port
# Each port is renamed, stripped of its port flag and aliased by a new port of its old name, so
# insbuf places one buffer cell on each alias.
if {[llength $buffer] == 1} {
    set dump [yosys tee -q -s result.string dump $top/w:*]
    set ports {}
    foreach {- width index name} [regexp -all -inline -line \
            {^\s*wire (?:width (\d+) )?(?:upto )?(?:offset \d+ )?output (\d+) \\(\S+)$} $dump] {
        lappend ports [list $index $name [expr {$width eq "" ? 1 : $width}]]
    }
    if {[llength $ports] == 0} {
        error "gates: no output ports found to buffer"
    }
    yosys cd $top
    foreach port [lsort -integer -index 0 $ports] {
        lassign $port - name width
        yosys rename $name ${name}_unbuffered
        yosys delete -output w:${name}_unbuffered
        yosys add -output $name $width
        yosys connect -set $name ${name}_unbuffered
    }
    yosys insbuf -buf sky130_fd_sc_hd__$buffer A X
    yosys cd ..
    yosys opt_clean -purge
} elseif {[llength $buffer] > 1} {
    error "gates: one output buffer cell at most"
}

# Check and write the netlist
yosys check -assert
yosys tee -o [file rootname $out].stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out
