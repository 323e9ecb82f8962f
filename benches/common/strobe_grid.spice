* STROBE TIME POINTS
* Forced time points every 0.5 ns from 15 to 30 ns after each phi1 clock edge, across the strobe and the
* comparator's regeneration at every corner, then every 1 ns up to the falling clock edge at 50 ns, where
* the control registers the decision. Under the column's tolerances and a 20 ns step limit the comparator
* alone resolved 2 mV wrongly in half of its strobes, and with 1 ns points in every 2 mV strobe at fast.
* Without the points after 30 ns the latch at fast lost its state in one 3 ns step near 40 ns in a
* 1024-cycle conversion.
* t_grid is the first start-of-conversion pulse. Every later conversion of the deck must start a whole
* number of 400 ns cycles after it, so that one 400 ns grid serves them all.
.param t_grid_edge={ceil(t_grid/100n)*100n}
Vgrid1 strobe_grid1 0 pulse(0 1 {t_grid_edge+15n} 0.5n 0.5n 0.5n 400n)
Vgrid2 strobe_grid2 0 pulse(0 1 {t_grid_edge+17n} 0.5n 0.5n 0.5n 400n)
Vgrid3 strobe_grid3 0 pulse(0 1 {t_grid_edge+19n} 0.5n 0.5n 0.5n 400n)
Vgrid4 strobe_grid4 0 pulse(0 1 {t_grid_edge+21n} 0.5n 0.5n 0.5n 400n)
Vgrid5 strobe_grid5 0 pulse(0 1 {t_grid_edge+23n} 0.5n 0.5n 0.5n 400n)
Vgrid6 strobe_grid6 0 pulse(0 1 {t_grid_edge+25n} 0.5n 0.5n 0.5n 400n)
Vgrid7 strobe_grid7 0 pulse(0 1 {t_grid_edge+27n} 0.5n 0.5n 0.5n 400n)
Vgrid8 strobe_grid8 0 pulse(0 1 {t_grid_edge+29n} 0.5n 0.5n 0.5n 400n)
Vgrid9 strobe_grid9 0 pulse(0 1 {t_grid_edge+31n} 1n 1n 1n 400n)
Vgrid10 strobe_grid10 0 pulse(0 1 {t_grid_edge+35n} 1n 1n 1n 400n)
Vgrid11 strobe_grid11 0 pulse(0 1 {t_grid_edge+39n} 1n 1n 1n 400n)
Vgrid12 strobe_grid12 0 pulse(0 1 {t_grid_edge+43n} 1n 1n 1n 400n)
Vgrid13 strobe_grid13 0 pulse(0 1 {t_grid_edge+47n} 1n 1n 1n 400n)
