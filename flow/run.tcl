#!/usr/bin/env tclsh

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
set work [file join $root build flow]
cd $root

if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
  puts stderr "FLOW_HOME does not hold OpenROAD-flow-scripts"
  exit 1
}
# every core that this process may run on: nproc follows the affinity mask of a pinned run, and
# OMP_NUM_THREADS, which bench runners set to 1, is taken out of its sight
if {![info exists ::env(NUM_CORES)]} {
  set ::env(NUM_CORES) [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
}

# abc hangs on a long TMPDIR
set ::env(TMPDIR) /tmp
set ::env(WORK_HOME) $work
set ::env(FLOW_VARIANT) base
set results [file join $work results ihp-sg13g2 rdphy base]
set logs [file join $work logs ihp-sg13g2 rdphy base]

# children's CPU time, from the kernel's count for this process
proc child_cpu_s {} {
  set handle [open /proc/self/stat]
  set stat [read $handle]
  close $handle
  set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
  return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($::clock_tick)}]
}
set clock_tick [exec getconf CLK_TCK]

file delete -force $work
file mkdir $work
set start [clock milliseconds]

# stock flow up to the final report, which writes 6_final.odb and its SPEF
set make_log [file join $work flow.log]
if {[catch {
  exec make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow_dir config.mk] [file join $logs 6_report.log] \
    >& $make_log
}]} {
  puts stderr "flow failed, see $make_log"
  exec tail -n 30 $make_log >@ stderr
  exit 1
}

# slack at each corner of the routed design
set ::env(RDPHY_SDC) [file join $flow_dir rdphy.sdc]
set ::env(RDPHY_RESULTS) $results
set ::env(RDPHY_REPORT) [file join $work timing.rpt]
if {[catch {
  exec openroad -no_init -exit -threads $::env(NUM_CORES) [file join $flow_dir timing.tcl] \
    >& [file join $work timing.log]
}]} {
  puts stderr "timing failed, see [file join $work timing.log]"
  exit 1
}

set cpu [child_cpu_s]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set handle [open [file join $work run_time.rpt] w]
puts $handle [format "cpu_s %.1f" $cpu]
puts $handle [format "wall_s %.1f" $wall]
puts $handle "num_cores $::env(NUM_CORES)"
close $handle

# wall and CPU time by stage, from each step's own log
if {[catch {
  exec python3 -m flow.figures --stages $work > [file join $work stages.rpt] 2>@ stderr
}]} {
  exit 1
}

# figures for the bench
if {[catch {
  exec python3 -m flow.figures $work >@ stdout 2>@ stderr
}]} {
  exit 1
}
