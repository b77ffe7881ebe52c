* a cell whose element line lacks its model
.SUBCKT cut A Y VGND VNB
XMN Y A VGND
.ENDS
