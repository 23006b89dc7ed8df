Load range at tt only, on the schematic buffer as it stood before the kick's
ring was damped: the load-range target with LOAD_CORNERS=tt. The small kick
overshoots 64% of its dip with no extra load and 70% with 20 pF more.
