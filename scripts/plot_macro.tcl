# macro run at tt: attractor, jittered slow output and sampled bits, as one png

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plot_macro.tcl RUN_FOLDER FIGURES.txt OUT.png"
    exit 2
}
lassign $argv run figures out
set data [file join $run macro.dat]
foreach file [list $data $figures] {
    if {![file readable $file]} {
        puts stderr "plot_macro: cannot read $file"
        exit 1
    }
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_macro: gnuplot is not installed"
    exit 1
}

# figures as signoff sim printed them: "macro tt: name=value, name=value"
set handle [open $figures]
set text [read $handle]
close $handle
if {![regexp -line {^macro tt: (.*)$} $text -> list]} {
    puts stderr "plot_macro: no macro figures at tt in $figures"
    exit 1
}
set pairs {}
foreach item [split $list ,] {
    if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] && $name in {minority_bits bits idd_ua}} {
        lappend pairs "$name $value"
    }
}
set title [join $pairs ", "]

set script [string map [list @DATA@ $data @OUT@ $out.tmp @TITLE@ $title] {
set terminal pngcairo size 800,800 font ",9" noenhanced
set output "@OUT@"
set multiplot layout 3,1 title "sonchaos macro, chaos and multivibrator extracted, tt 1.8 V 27 C: @TITLE@"
set key off
set title "chaotic attractor after start-up (x against y)"
set xlabel "x (V)"
set ylabel "y (V)"
plot "@DATA@" every 20 using ($1 > 5e-6 ? $6 : 1/0):7 with lines lw 0.5 lc rgb "#1f4e79"
set title "jittered slow output"
set xlabel "time (us)"
set ylabel "slow (V)"
set xrange [5:*]
plot "@DATA@" every 4 using ($1*1e6):5 with lines lc rgb "#7f3f00"
set title "captured bits: rnd (line), rnd_valid pulses (marks)"
set yrange [-0.2:2.1]
set ylabel "V"
plot "@DATA@" every 4 using ($1*1e6):3 with lines lc rgb "#2f5f2f", \
     "@DATA@" every 4 using ($1*1e6):($4 > 0.9 ? 2.0 : 1/0) with points pt 7 ps 0.4 lc rgb "#aa0000"
unset multiplot
}]
set handle [open "|gnuplot 2>@stderr" w]
puts $handle $script
if {[catch {close $handle} message]} {
    puts stderr "plot_macro: gnuplot failed: $message"
    file delete -force $out.tmp
    exit 1
}
file rename -force $out.tmp $out
