* ------------------------------------------------------------------------------
* cahrow_wdrv.spice   Write driver with bitline balancing
* ------------------------------------------------------------------------------

.subckt cahrow_wdrv D WEN RST_N WBL WBLB VDD VSS

* Inverted data and enable
xdbp  d_b   D     VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u
xdbn  d_b   D     VSS   VSS sg13_lv_nmos w=0.15u l=0.13u
xenp  wen_b WEN   VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u
xenn  wen_b WEN   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u

* WBL pull-up gate, NAND(D, WEN)
xupap up    D     VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u
xupbp up    WEN   VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u
xupan up    D     upm   VSS sg13_lv_nmos w=0.3u  l=0.13u
xupbn upm   WEN   VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u

* WBL pull-down gate, NOR(D, WEN_B)
xdnap dnm   D     VDD   VDD sg13_lv_pmos w=0.6u  l=0.13u
xdnbp dn    wen_b dnm   VDD sg13_lv_pmos w=0.6u  l=0.13u
xdnan dn    D     VSS   VSS sg13_lv_nmos w=0.15u l=0.13u
xdnbn dn    wen_b VSS   VSS sg13_lv_nmos w=0.15u l=0.13u

* WBLB pull-up gate, NAND(D_B, WEN)
xupbap upb  d_b   VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u
xupbbp upb  WEN   VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u
xupban upb  d_b   upbm  VSS sg13_lv_nmos w=0.3u  l=0.13u
xupbbn upbm WEN   VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u

* WBLB pull-down gate, NOR(D_B, WEN_B)
xdnbap dnbm d_b   VDD   VDD sg13_lv_pmos w=0.6u  l=0.13u
xdnbbp dnb  wen_b dnbm  VDD sg13_lv_pmos w=0.6u  l=0.13u
xdnban dnb  d_b   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u
xdnbbn dnb  wen_b VSS   VSS sg13_lv_nmos w=0.15u l=0.13u

* Bitline drivers
* The pull-downs do the writing through the access devices, so they are made
* about ten times stronger than one access device at sf, -40 C, 0.9 V.
xwblp  WBL  up    VDD   VDD sg13_lv_pmos w=1u    l=0.13u
xwbln  WBL  dn    VSS   VSS sg13_lv_nmos w=1u    l=0.13u
xwblbp WBLB upb   VDD   VDD sg13_lv_pmos w=1u    l=0.13u
xwblbn WBLB dnb   VSS   VSS sg13_lv_nmos w=1u    l=0.13u

* Balancing switch
* Joins the released pair, so each side settles near VDD/2 by charge sharing.
* RST_N opens it as well: a reset at the end of a write clears WEN while the
* old WWL is still falling, and the pair must only float then, not meet.
xbal   WBL  wen_b bal   VSS sg13_lv_nmos w=1u    l=0.13u  $ series pair, each twice 0.5u for its on-resistance
xbalr  bal  RST_N WBLB  VSS sg13_lv_nmos w=1u    l=0.13u  $ series pair, each twice 0.5u for its on-resistance

.ends cahrow_wdrv
