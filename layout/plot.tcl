# ---------------------------------------------------------------------------
# plot.tcl  Picture of the core's layout
# ---------------------------------------------------------------------------
load core
select top cell
expand
plot pnm core.pnm 1000
quit -noprompt
