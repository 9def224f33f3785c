* hf_rowdrv word-line and switch drivers

.subckt hf_rowdrv WWL_IN0 WWL_IN1 WWL_IN2 WWL_IN3 WWL_IN4 WWL_IN5 WWL_IN6 WWL_IN7 WWL_IN8 WWL_IN9 WWL_IN10 WWL_IN11 WWL_IN12 WWL_IN13 WWL_IN14 WWL_IN15
+ RWL_IN0 RWL_IN1 RWL_IN2 RWL_IN3 RWL_IN4 RWL_IN5 RWL_IN6 RWL_IN7 RWL_IN8 RWL_IN9 RWL_IN10 RWL_IN11 RWL_IN12 RWL_IN13 RWL_IN14 RWL_IN15
+ RWLREP_IN RDEN_IN PSEL_IN0 PSEL_IN1 PSEL_IN2 PSEL_IN3 PSEL_IN4 PSEL_IN5 PSEL_IN6 PSEL_IN7
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL_REP RDEN PSEL_B0 PSEL_B1 PSEL_B2 PSEL_B3 PSEL_B4 PSEL_B5 PSEL_B6 PSEL_B7 VDD VPP VSS

* program word lines, each through its slew resistor
xwwl0 WWL_IN0 wwl_ls0 VDD VPP VSS hf_ls
xwwlr0 wwl_ls0 WWL0 VSS hf_slew
xwwl1 WWL_IN1 wwl_ls1 VDD VPP VSS hf_ls
xwwlr1 wwl_ls1 WWL1 VSS hf_slew
xwwl2 WWL_IN2 wwl_ls2 VDD VPP VSS hf_ls
xwwlr2 wwl_ls2 WWL2 VSS hf_slew
xwwl3 WWL_IN3 wwl_ls3 VDD VPP VSS hf_ls
xwwlr3 wwl_ls3 WWL3 VSS hf_slew
xwwl4 WWL_IN4 wwl_ls4 VDD VPP VSS hf_ls
xwwlr4 wwl_ls4 WWL4 VSS hf_slew
xwwl5 WWL_IN5 wwl_ls5 VDD VPP VSS hf_ls
xwwlr5 wwl_ls5 WWL5 VSS hf_slew
xwwl6 WWL_IN6 wwl_ls6 VDD VPP VSS hf_ls
xwwlr6 wwl_ls6 WWL6 VSS hf_slew
xwwl7 WWL_IN7 wwl_ls7 VDD VPP VSS hf_ls
xwwlr7 wwl_ls7 WWL7 VSS hf_slew
xwwl8 WWL_IN8 wwl_ls8 VDD VPP VSS hf_ls
xwwlr8 wwl_ls8 WWL8 VSS hf_slew
xwwl9 WWL_IN9 wwl_ls9 VDD VPP VSS hf_ls
xwwlr9 wwl_ls9 WWL9 VSS hf_slew
xwwl10 WWL_IN10 wwl_ls10 VDD VPP VSS hf_ls
xwwlr10 wwl_ls10 WWL10 VSS hf_slew
xwwl11 WWL_IN11 wwl_ls11 VDD VPP VSS hf_ls
xwwlr11 wwl_ls11 WWL11 VSS hf_slew
xwwl12 WWL_IN12 wwl_ls12 VDD VPP VSS hf_ls
xwwlr12 wwl_ls12 WWL12 VSS hf_slew
xwwl13 WWL_IN13 wwl_ls13 VDD VPP VSS hf_ls
xwwlr13 wwl_ls13 WWL13 VSS hf_slew
xwwl14 WWL_IN14 wwl_ls14 VDD VPP VSS hf_ls
xwwlr14 wwl_ls14 WWL14 VSS hf_slew
xwwl15 WWL_IN15 wwl_ls15 VDD VPP VSS hf_ls
xwwlr15 wwl_ls15 WWL15 VSS hf_slew

* read word lines, each through its slew resistor
xrwl0 RWL_IN0 rwl_ls0 VDD VPP VSS hf_ls
xrwlr0 rwl_ls0 RWL0 VSS hf_slew
xrwl1 RWL_IN1 rwl_ls1 VDD VPP VSS hf_ls
xrwlr1 rwl_ls1 RWL1 VSS hf_slew
xrwl2 RWL_IN2 rwl_ls2 VDD VPP VSS hf_ls
xrwlr2 rwl_ls2 RWL2 VSS hf_slew
xrwl3 RWL_IN3 rwl_ls3 VDD VPP VSS hf_ls
xrwlr3 rwl_ls3 RWL3 VSS hf_slew
xrwl4 RWL_IN4 rwl_ls4 VDD VPP VSS hf_ls
xrwlr4 rwl_ls4 RWL4 VSS hf_slew
xrwl5 RWL_IN5 rwl_ls5 VDD VPP VSS hf_ls
xrwlr5 rwl_ls5 RWL5 VSS hf_slew
xrwl6 RWL_IN6 rwl_ls6 VDD VPP VSS hf_ls
xrwlr6 rwl_ls6 RWL6 VSS hf_slew
xrwl7 RWL_IN7 rwl_ls7 VDD VPP VSS hf_ls
xrwlr7 rwl_ls7 RWL7 VSS hf_slew
xrwl8 RWL_IN8 rwl_ls8 VDD VPP VSS hf_ls
xrwlr8 rwl_ls8 RWL8 VSS hf_slew
xrwl9 RWL_IN9 rwl_ls9 VDD VPP VSS hf_ls
xrwlr9 rwl_ls9 RWL9 VSS hf_slew
xrwl10 RWL_IN10 rwl_ls10 VDD VPP VSS hf_ls
xrwlr10 rwl_ls10 RWL10 VSS hf_slew
xrwl11 RWL_IN11 rwl_ls11 VDD VPP VSS hf_ls
xrwlr11 rwl_ls11 RWL11 VSS hf_slew
xrwl12 RWL_IN12 rwl_ls12 VDD VPP VSS hf_ls
xrwlr12 rwl_ls12 RWL12 VSS hf_slew
xrwl13 RWL_IN13 rwl_ls13 VDD VPP VSS hf_ls
xrwlr13 rwl_ls13 RWL13 VSS hf_slew
xrwl14 RWL_IN14 rwl_ls14 VDD VPP VSS hf_ls
xrwlr14 rwl_ls14 RWL14 VSS hf_slew
xrwl15 RWL_IN15 rwl_ls15 VDD VPP VSS hf_ls
xrwlr15 rwl_ls15 RWL15 VSS hf_slew
xrwlrep RWLREP_IN rwlrep_ls VDD VPP VSS hf_ls
xrwlrepr rwlrep_ls RWL_REP VSS hf_slew

* read switch enable
xrden RDEN_IN RDEN VDD VPP VSS hf_ls

* column program selects, active low
xpsel0 PSEL_IN0 PSEL_B0 VDD VPP VSS hf_lsb
xpsel1 PSEL_IN1 PSEL_B1 VDD VPP VSS hf_lsb
xpsel2 PSEL_IN2 PSEL_B2 VDD VPP VSS hf_lsb
xpsel3 PSEL_IN3 PSEL_B3 VDD VPP VSS hf_lsb
xpsel4 PSEL_IN4 PSEL_B4 VDD VPP VSS hf_lsb
xpsel5 PSEL_IN5 PSEL_B5 VDD VPP VSS hf_lsb
xpsel6 PSEL_IN6 PSEL_B6 VDD VPP VSS hf_lsb
xpsel7 PSEL_IN7 PSEL_B7 VDD VPP VSS hf_lsb
.ends hf_rowdrv
