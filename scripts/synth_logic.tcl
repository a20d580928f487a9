yosys -import

foreach name {SYNTH_RTL SYNTH_LIBERTY SYNTH_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "synth_logic: set $name (SYNTH_RTL, SYNTH_LIBERTY and SYNTH_OUT are needed)"
        exit 2
    }
}
set rtl $::env(SYNTH_RTL)
set liberty $::env(SYNTH_LIBERTY)
set out $::env(SYNTH_OUT)
foreach file [list $rtl $liberty] {
    if {![file readable $file]} {
        puts stderr "synth_logic: cannot read $file"
        exit 2
    }
}

read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top sonchaos_logic
synth -top sonchaos_logic -flatten

# mapping
# low-power cells need their own supplies, so they stay out
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
splitnets -ports
opt_clean -purge
stat -liberty $liberty
check -assert

# the period counter's clock gate is instantiated in the RTL and must come through as the kit cell
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
write_verilog -noattr -noexpr -nohex -nodec $out.tmp
file rename -force $out.tmp $out
