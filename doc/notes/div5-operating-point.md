# div5 bench operating point

After the clock inverter's NMOS was widened, the operating point of the f_max deck failed to converge at typical and -40 °C, with gmin and source stepping both failing. At DC the self-biased clock stages hold the counter clock near mid-rail, where the three counter flops form a loop of partly conducting stages with no well-conditioned solution. A nodeset on the clock did not help. The bench now starts every transient from zero with the supplies on (uic), as at power-up, and the chain settles within about 5 ns, inside the 6 ns that the divide check leaves before it counts cycles.
