# Cycle raw file size

With nothing saved, ngspice wrote every node of every model, three body nodes for each MOS among
them, and the XSPICE bridges' currents under repeated names. A 16 us cycle run gave a raw file of
about 970 vectors, and spicelib could not read it. The cycle deck now lists the expanded circuit,
has `tools/saved_deck.py` write a copy of the deck with `.save` cards for the nodes on every
classed device's terminals, and runs that copy (about 150 vectors). The control block ends with
`quit`, because batch mode otherwise runs the first circuit again after it.
