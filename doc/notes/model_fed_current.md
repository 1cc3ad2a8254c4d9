# Model agreement of 0.8% from the fed current's mean

The first model bench took each oscillator's charging current as the plain mean of the bench mirror's samples over the last periods. ngspice's steps crowd around the edges, so that mean weighs the reset transients far above the ramps, and the model read 0.818% off the transistor run at tt (limit 0.5%).

The fed currents are now averaged over time between the last rising edges (fit.time_mean), which gave 0.149% at tt on the same netlists. The test of time_mean uses uneven steps, so a sample mean fails it.
