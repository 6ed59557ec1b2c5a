* ------------------------------------------------------------------------------
* data_column.spice   Data column of 16 cells with its write driver
* ------------------------------------------------------------------------------
* One read row and fifteen rows on a shared word-line pair. The bitline wire
* loads are the extracted core's at tt (signoff extract of the core), because
* the drawn column is the one that the macro simulates.

.subckt data_column WWL_READ RWL_READ WWL_REST RWL_REST PCH_B D WEN RST_N RBL SO
+ VDD VSSC VSS

* Cells
xread   WWL_READ RWL_READ wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest0  WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest1  WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest2  WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest3  WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest4  WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest5  WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest6  WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest7  WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest8  WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest9  WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest10 WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest11 WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest12 WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest13 WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell
xrest14 WWL_REST RWL_REST wbl wblb RBL VDD VSSC VSS cahrow_bitcell

* Read column and write driver
xcolumn PCH_B RBL SO VDD VSS cahrow_column
xdriver D WEN RST_N wbl wblb VDD VSS cahrow_wdrv

* Bitline wire loads
xcrbl  RBL  VSS cparasitic c=13.9f
xcwbl  wbl  VSS cparasitic c=11.4f
xcwblb wblb VSS cparasitic c=12.1f

.ends data_column
