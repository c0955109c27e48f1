# Power bench read an unwritten word

The first power bench wrote word 4 and read word 9, which no cycle wrote, so every read returned the initial state and Q never toggled. The Q drivers and their flip-flop loads spent nothing, and the 90.7 uW that it printed also left out the charge that the bench drivers put into the input pins.

The bench now writes one row and reads the other in turn, with 1111 in word 4 and 0000 in word 9. Every read returns a word written earlier in the run, with the complement of the word read before, and the deck counts the bits in error as read_errors. At tt and 1.2 V it prints 88.6 uW from VDD with no read error, and 4.3 uW spent by the drivers on the input pins, of which CLK takes 3.6 uW.

With two rows and Q toggling on every read, each row must hold the same word at each of its reads, so only the first write into each row flips its cells. Those first writes fall in the warm-up cycles, and the energy of flipping the four cells of a word is not in the figure.

The drivers' figure is the bench supply times the charge that flows into the pins. The integral of v(pin) * i(pin) over the same window gave 0.5 uW, because the charge that a pin's capacitance takes is returned to ground through the driver, and the integral only shows what the window leaves stored on the pins.
