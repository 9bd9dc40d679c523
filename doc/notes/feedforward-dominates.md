# FF1 dominated the first macromodel

The first macromodel took FF1 as a plain mirror of stage 1's cascode mirror, scaled 6.7 times so that it would carry stage 3's 20 uA. Its path into gn then carried more signal at the crossover than the Miller path, and the unity-gain frequency came out at 7.4 MHz instead of near gm1/Cm. The phase margin was 55 deg at 500 pF and 28 deg at 1 nF.

FF1 is now split into a signal device, twice stage 1's mirror device, and a fixed sink from the nb line that carries the rest of stage 3's current. The unity-gain frequency is again set by gm1/Cm.
