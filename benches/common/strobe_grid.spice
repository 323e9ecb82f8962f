* STROBE TIME POINTS
* Forced time points every 0.5 ns from 15 to 30 ns after each phi1 clock edge, across the strobe and the
* comparator's regeneration at every corner. Under the column's tolerances and a 20 ns step limit the
* comparator alone resolved 2 mV wrongly in half of its strobes, and with 1 ns points in every 2 mV strobe at fast.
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
