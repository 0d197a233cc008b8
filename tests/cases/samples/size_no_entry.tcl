# Sizing fixture without the budget's figures for the mismatch samples
dict set size kit sky130
dict set size budget {fixed 5.596829716394884 rss 13.336733655274495 total 49.60805077880072}
