* Stand-in for spice/nodeset.inc and nodeset_open.inc: the stand-in reference
* has none of the real reference's nodes, so it gets no starting guess.
