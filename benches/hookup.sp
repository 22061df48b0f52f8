* ----------------------------------------------------------------------------
* hookup.sp : frost_top with its sense pins tied
* ----------------------------------------------------------------------------
* Every bench places the whole circuit through this file. The four sources
* are the wires that close the F buffer, Q buffer and regulator loops. The F
* buffer's loop bench breaks its loop by giving VFSENSE an AC value, and the
* other two loops are broken on the core alone (master_loop.py).

XTOP inp inn outp outn vcm vb clk rst_n enable done error coarse
+ code0 code1 code2 code3 code4 code5
+ lclk lrst_n lenable lvco_clk lcode0 lcode1 lcode2 lcode3 lcode4 lcode5 lcoarse ldone lerror lkick
+ vf vq rsup fsense qsense rsense rdrive rgate vdda vddl 0 frost_top

VFSENSE fsense vf   dc 0 ac 0
VQSENSE qsense vq   dc 0 ac 0
VRSENSE rsense rsup dc 0 ac 0
VRGATE  rgate rdrive dc 0 ac 0
