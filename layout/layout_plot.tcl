set cell $env(PLOT_CELL)
gds readonly true
gds read $cell.gds
load $cell
flatten -nolabels ${cell}_flat
load ${cell}_flat
gds write ${cell}_flat.gds
quit -noprompt
