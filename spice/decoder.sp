* ------------------------------------------------------------------------------------------
* decoder.sp    4-to-16 row decoder with wordline drivers
* ------------------------------------------------------------------------------------------
* Every PMOS is L = 0.2u: at ff 70 C it leaks 4.5x less than 0.13u for 0.7x the drive, and
* the decode has the whole low phase (~1 ns at ss), as ctrl's latches hold A while CLK is
* low. NMOS are L = 0.13u at W = 0.2u, the least-leaking width, or 0.4u in a NAND stack.
.subckt decoder A0 A1 A2 A3 ENR ENW RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS

* ---- address complements: each drives two predecode NAND inputs
XMPB0    A0B   A0    VDD   VDD   sg13_lv_pmos  w=0.4u   l=0.2u      $ rise of A0B into ~3 fF in ~0.1 ns at ss
XMNB0    A0B   A0    VSS   VSS   sg13_lv_nmos  w=0.2u   l=0.13u     $ least-leaking NMOS width
XMPB1    A1B   A1    VDD   VDD   sg13_lv_pmos  w=0.4u   l=0.2u
XMNB1    A1B   A1    VSS   VSS   sg13_lv_nmos  w=0.2u   l=0.13u
XMPB2    A2B   A2    VDD   VDD   sg13_lv_pmos  w=0.4u   l=0.2u
XMNB2    A2B   A2    VSS   VSS   sg13_lv_nmos  w=0.2u   l=0.13u
XMPB3    A3B   A3    VDD   VDD   sg13_lv_pmos  w=0.4u   l=0.2u
XMNB3    A3B   A3    VSS   VSS   sg13_lv_nmos  w=0.2u   l=0.13u

* ---- predecoders 2+2: PL one-hot of (A1, A0), PH one-hot of (A3, A2)
* NAND2: 0.3u/0.2u PMOS pull-ups in parallel (off only in the selected gate), a 0.4u NMOS
* stack (two in series ~ one 0.2u device). Inverter: the 0.6u/0.2u PMOS lifts a predecode
* line (4 NAND inputs plus 6 fF of wire) in ~0.15 ns at ss; 0.3u NMOS.
* PL0 = A0B and A1B
XMPAL0   PL0B  A0B   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBL0   PL0B  A1B   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAL0   PL0B  A0B   NL0   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBL0   NL0   A1B   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPIL0   PL0   PL0B  VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.2u
XMNIL0   PL0   PL0B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CPL0     PL0   VSS   6f    $ wire along 16 rows, an estimate until drawn
* PL1 = A0 and A1B
XMPAL1   PL1B  A0    VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBL1   PL1B  A1B   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAL1   PL1B  A0    NL1   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBL1   NL1   A1B   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPIL1   PL1   PL1B  VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.2u
XMNIL1   PL1   PL1B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CPL1     PL1   VSS   6f    $ wire along 16 rows, an estimate until drawn
* PL2 = A0B and A1
XMPAL2   PL2B  A0B   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBL2   PL2B  A1    VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAL2   PL2B  A0B   NL2   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBL2   NL2   A1    VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPIL2   PL2   PL2B  VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.2u
XMNIL2   PL2   PL2B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CPL2     PL2   VSS   6f    $ wire along 16 rows, an estimate until drawn
* PL3 = A0 and A1
XMPAL3   PL3B  A0    VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBL3   PL3B  A1    VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAL3   PL3B  A0    NL3   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBL3   NL3   A1    VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPIL3   PL3   PL3B  VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.2u
XMNIL3   PL3   PL3B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CPL3     PL3   VSS   6f    $ wire along 16 rows, an estimate until drawn
* PH0 = A2B and A3B
XMPAH0   PH0B  A2B   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBH0   PH0B  A3B   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAH0   PH0B  A2B   NH0   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBH0   NH0   A3B   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPIH0   PH0   PH0B  VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.2u
XMNIH0   PH0   PH0B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CPH0     PH0   VSS   6f    $ wire along 16 rows, an estimate until drawn
* PH1 = A2 and A3B
XMPAH1   PH1B  A2    VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBH1   PH1B  A3B   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAH1   PH1B  A2    NH1   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBH1   NH1   A3B   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPIH1   PH1   PH1B  VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.2u
XMNIH1   PH1   PH1B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CPH1     PH1   VSS   6f    $ wire along 16 rows, an estimate until drawn
* PH2 = A2B and A3
XMPAH2   PH2B  A2B   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBH2   PH2B  A3    VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAH2   PH2B  A2B   NH2   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBH2   NH2   A3    VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPIH2   PH2   PH2B  VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.2u
XMNIH2   PH2   PH2B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CPH2     PH2   VSS   6f    $ wire along 16 rows, an estimate until drawn
* PH3 = A2 and A3
XMPAH3   PH3B  A2    VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBH3   PH3B  A3    VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAH3   PH3B  A2    NH3   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBH3   NH3   A3    VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPIH3   PH3   PH3B  VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.2u
XMNIH3   PH3   PH3B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CPH3     PH3   VSS   6f    $ wire along 16 rows, an estimate until drawn

* ---- row decode: row k = 4h + l, Dk = PLl and PHh
* NAND2 as above; inverter 0.35u/0.2u PMOS, 0.3u NMOS: Dk drives two wl_driver IN inputs
* (0.6u NMOS + 0.3u PMOS each, ~3 fF) plus 2 fF of wire, an estimate until drawn. Dk is
* high only in the selected row, so 15 of the 16 inverters rest with their PMOS off: 0.35u
* at L = 0.2u.
* D0 = PL0 and PH0   (A = 0000)
XMPAD0   D0B   PL0   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD0   D0B   PH0   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD0   D0B   PL0   ND0   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD0   ND0   PH0   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID0   D0    D0B   VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID0   D0    D0B   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD0      D0    VSS   2f
* D1 = PL1 and PH0   (A = 0001)
XMPAD1   D1B   PL1   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD1   D1B   PH0   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD1   D1B   PL1   ND1   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD1   ND1   PH0   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID1   D1    D1B   VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID1   D1    D1B   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD1      D1    VSS   2f
* D2 = PL2 and PH0   (A = 0010)
XMPAD2   D2B   PL2   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD2   D2B   PH0   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD2   D2B   PL2   ND2   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD2   ND2   PH0   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID2   D2    D2B   VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID2   D2    D2B   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD2      D2    VSS   2f
* D3 = PL3 and PH0   (A = 0011)
XMPAD3   D3B   PL3   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD3   D3B   PH0   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD3   D3B   PL3   ND3   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD3   ND3   PH0   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID3   D3    D3B   VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID3   D3    D3B   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD3      D3    VSS   2f
* D4 = PL0 and PH1   (A = 0100)
XMPAD4   D4B   PL0   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD4   D4B   PH1   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD4   D4B   PL0   ND4   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD4   ND4   PH1   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID4   D4    D4B   VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID4   D4    D4B   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD4      D4    VSS   2f
* D5 = PL1 and PH1   (A = 0101)
XMPAD5   D5B   PL1   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD5   D5B   PH1   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD5   D5B   PL1   ND5   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD5   ND5   PH1   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID5   D5    D5B   VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID5   D5    D5B   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD5      D5    VSS   2f
* D6 = PL2 and PH1   (A = 0110)
XMPAD6   D6B   PL2   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD6   D6B   PH1   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD6   D6B   PL2   ND6   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD6   ND6   PH1   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID6   D6    D6B   VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID6   D6    D6B   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD6      D6    VSS   2f
* D7 = PL3 and PH1   (A = 0111)
XMPAD7   D7B   PL3   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD7   D7B   PH1   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD7   D7B   PL3   ND7   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD7   ND7   PH1   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID7   D7    D7B   VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID7   D7    D7B   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD7      D7    VSS   2f
* D8 = PL0 and PH2   (A = 1000)
XMPAD8   D8B   PL0   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD8   D8B   PH2   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD8   D8B   PL0   ND8   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD8   ND8   PH2   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID8   D8    D8B   VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID8   D8    D8B   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD8      D8    VSS   2f
* D9 = PL1 and PH2   (A = 1001)
XMPAD9   D9B   PL1   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD9   D9B   PH2   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD9   D9B   PL1   ND9   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD9   ND9   PH2   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID9   D9    D9B   VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID9   D9    D9B   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD9      D9    VSS   2f
* D10 = PL2 and PH2   (A = 1010)
XMPAD10  D10B  PL2   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD10  D10B  PH2   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD10  D10B  PL2   ND10  VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD10  ND10  PH2   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID10  D10   D10B  VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID10  D10   D10B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD10     D10   VSS   2f
* D11 = PL3 and PH2   (A = 1011)
XMPAD11  D11B  PL3   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD11  D11B  PH2   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD11  D11B  PL3   ND11  VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD11  ND11  PH2   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID11  D11   D11B  VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID11  D11   D11B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD11     D11   VSS   2f
* D12 = PL0 and PH3   (A = 1100)
XMPAD12  D12B  PL0   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD12  D12B  PH3   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD12  D12B  PL0   ND12  VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD12  ND12  PH3   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID12  D12   D12B  VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID12  D12   D12B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD12     D12   VSS   2f
* D13 = PL1 and PH3   (A = 1101)
XMPAD13  D13B  PL1   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD13  D13B  PH3   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD13  D13B  PL1   ND13  VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD13  ND13  PH3   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID13  D13   D13B  VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID13  D13   D13B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD13     D13   VSS   2f
* D14 = PL2 and PH3   (A = 1110)
XMPAD14  D14B  PL2   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD14  D14B  PH3   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD14  D14B  PL2   ND14  VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD14  ND14  PH3   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID14  D14   D14B  VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID14  D14   D14B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD14     D14   VSS   2f
* D15 = PL3 and PH3   (A = 1111)
XMPAD15  D15B  PL3   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMPBD15  D15B  PH3   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.2u
XMNAD15  D15B  PL3   ND15  VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMNBD15  ND15  PH3   VSS   VSS   sg13_lv_nmos  w=0.4u   l=0.13u
XMPID15  D15   D15B  VDD   VDD   sg13_lv_pmos  w=0.35u  l=0.2u
XMNID15  D15   D15B  VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
CD15     D15   VSS   2f

* ---- wordline drivers: NAND2 of Dk and the phase enable, then the WL inverter
XR0   D0    ENR   RWL0  VDD   VSS   wl_driver
XW0   D0    ENW   WWL0  VDD   VSS   wl_driver
XR1   D1    ENR   RWL1  VDD   VSS   wl_driver
XW1   D1    ENW   WWL1  VDD   VSS   wl_driver
XR2   D2    ENR   RWL2  VDD   VSS   wl_driver
XW2   D2    ENW   WWL2  VDD   VSS   wl_driver
XR3   D3    ENR   RWL3  VDD   VSS   wl_driver
XW3   D3    ENW   WWL3  VDD   VSS   wl_driver
XR4   D4    ENR   RWL4  VDD   VSS   wl_driver
XW4   D4    ENW   WWL4  VDD   VSS   wl_driver
XR5   D5    ENR   RWL5  VDD   VSS   wl_driver
XW5   D5    ENW   WWL5  VDD   VSS   wl_driver
XR6   D6    ENR   RWL6  VDD   VSS   wl_driver
XW6   D6    ENW   WWL6  VDD   VSS   wl_driver
XR7   D7    ENR   RWL7  VDD   VSS   wl_driver
XW7   D7    ENW   WWL7  VDD   VSS   wl_driver
XR8   D8    ENR   RWL8  VDD   VSS   wl_driver
XW8   D8    ENW   WWL8  VDD   VSS   wl_driver
XR9   D9    ENR   RWL9  VDD   VSS   wl_driver
XW9   D9    ENW   WWL9  VDD   VSS   wl_driver
XR10  D10   ENR   RWL10 VDD   VSS   wl_driver
XW10  D10   ENW   WWL10 VDD   VSS   wl_driver
XR11  D11   ENR   RWL11 VDD   VSS   wl_driver
XW11  D11   ENW   WWL11 VDD   VSS   wl_driver
XR12  D12   ENR   RWL12 VDD   VSS   wl_driver
XW12  D12   ENW   WWL12 VDD   VSS   wl_driver
XR13  D13   ENR   RWL13 VDD   VSS   wl_driver
XW13  D13   ENW   WWL13 VDD   VSS   wl_driver
XR14  D14   ENR   RWL14 VDD   VSS   wl_driver
XW14  D14   ENW   WWL14 VDD   VSS   wl_driver
XR15  D15   ENR   RWL15 VDD   VSS   wl_driver
XW15  D15   ENW   WWL15 VDD   VSS   wl_driver
.ends decoder
