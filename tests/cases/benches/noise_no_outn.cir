* Only one output is driven, and the amplifier keeps its input noise source
rinp sigp sump 15k
rinn sign sumn 15k
rfn sumn outp 30k
rnoise nz 0 10k
bamp outp 0 v = 20*(v(inp,inn) + v(nz))
