# div2_cml instances driven by another divider

With the clock pair as the current mirror, the supply current depends on the clock amplitude. The second and third instances, driven by about 0.3 V of CML swing instead of the tank's 0.4 to 0.5 V, drew too little current for the latch loop gain to exceed one, and their outputs stayed balanced at the slow corner. The load resistors were raised to about 0.97 kohm, the cross pair was kept at 8 µm and the clock coupling capacitor was raised to 96 fF, which restored toggling at every corner. A noiseless simulation also holds a perfectly balanced divider at its symmetric state, so the bench injects about 12 fC of charge into one output of each instance after its clock starts.
