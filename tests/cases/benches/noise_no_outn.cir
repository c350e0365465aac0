* Only one output is driven
rinp sigp sump 15k
rinn sign sumn 15k
rfn sumn outp 30k
eoutp outp 0 inp inn 20
