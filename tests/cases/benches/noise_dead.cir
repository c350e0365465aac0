* Outputs held by DC sources, so the amplifier has no gain
rinp sigp sump 15k
rinn sign sumn 15k
rfp sump outn 30k
rfn sumn outp 30k
voutp outp 0 0.6
voutn outn 0 0.6
