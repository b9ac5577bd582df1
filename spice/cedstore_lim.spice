* ============================================================================
* cedstore_lim.spice  store-limit comparator
* ============================================================================

.subckt cedstore_lim rail store vref full vss

* ----------------------------------------------------------------------------
* Store divider
* ----------------------------------------------------------------------------

* 37 equal elements of 0.27 V each at a 10 V store, tap 2. Each element is eight
* low-threshold devices in series with a common gate (L = 71 um in all), folded
* into one small n-well on its top node. The 1.8 V devices see only the element
* voltage, while a high-voltage pfet would carry femtoamps at 0.27 V, below the
* well leakage. The stack carries far less at ss and 70 C than at ff_hot, while
* its 36 well junctions leak the same, so the leakage moves the tap most there.
* At 0.6 um width the ff/ss spread at 70 C is 20, against 35 at 0.42 um, so the
* length that holds 0.90 nA at ff_hot leaves 45 pA at ss and 70 C (24 pA at
* 0.42 um), more than the well grows.
xe1_1   m1_1   vss   n1     n1    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe1_2   m1_2   vss   m1_1   n1    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe1_3   m1_3   vss   m1_2   n1    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe1_4   m1_4   vss   m1_3   n1    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe1_5   m1_5   vss   m1_4   n1    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe1_6   m1_6   vss   m1_5   n1    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe1_7   m1_7   vss   m1_6   n1    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe1_8   vss    vss   m1_7   n1    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe2_1   m2_1   n1    n2     n2    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe2_2   m2_2   n1    m2_1   n2    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe2_3   m2_3   n1    m2_2   n2    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe2_4   m2_4   n1    m2_3   n2    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe2_5   m2_5   n1    m2_4   n2    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe2_6   m2_6   n1    m2_5   n2    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe2_7   m2_7   n1    m2_6   n2    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe2_8   n1     n1    m2_7   n2    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe3_1   m3_1   n2    n3     n3    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe3_2   m3_2   n2    m3_1   n3    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe3_3   m3_3   n2    m3_2   n3    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe3_4   m3_4   n2    m3_3   n3    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe3_5   m3_5   n2    m3_4   n3    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe3_6   m3_6   n2    m3_5   n3    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe3_7   m3_7   n2    m3_6   n3    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe3_8   n2     n2    m3_7   n3    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe4_1   m4_1   n3    n4     n4    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe4_2   m4_2   n3    m4_1   n4    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe4_3   m4_3   n3    m4_2   n4    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe4_4   m4_4   n3    m4_3   n4    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe4_5   m4_5   n3    m4_4   n4    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe4_6   m4_6   n3    m4_5   n4    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe4_7   m4_7   n3    m4_6   n4    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe4_8   n3     n3    m4_7   n4    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe5_1   m5_1   n4    n5     n5    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe5_2   m5_2   n4    m5_1   n5    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe5_3   m5_3   n4    m5_2   n5    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe5_4   m5_4   n4    m5_3   n5    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe5_5   m5_5   n4    m5_4   n5    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe5_6   m5_6   n4    m5_5   n5    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe5_7   m5_7   n4    m5_6   n5    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe5_8   n4     n4    m5_7   n5    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe6_1   m6_1   n5    n6     n6    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe6_2   m6_2   n5    m6_1   n6    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe6_3   m6_3   n5    m6_2   n6    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe6_4   m6_4   n5    m6_3   n6    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe6_5   m6_5   n5    m6_4   n6    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe6_6   m6_6   n5    m6_5   n6    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe6_7   m6_7   n5    m6_6   n6    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe6_8   n5     n5    m6_7   n6    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe7_1   m7_1   n6    n7     n7    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe7_2   m7_2   n6    m7_1   n7    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe7_3   m7_3   n6    m7_2   n7    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe7_4   m7_4   n6    m7_3   n7    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe7_5   m7_5   n6    m7_4   n7    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe7_6   m7_6   n6    m7_5   n7    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe7_7   m7_7   n6    m7_6   n7    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe7_8   n6     n6    m7_7   n7    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe8_1   m8_1   n7    n8     n8    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe8_2   m8_2   n7    m8_1   n8    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe8_3   m8_3   n7    m8_2   n8    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe8_4   m8_4   n7    m8_3   n8    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe8_5   m8_5   n7    m8_4   n8    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe8_6   m8_6   n7    m8_5   n8    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe8_7   m8_7   n7    m8_6   n8    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe8_8   n7     n7    m8_7   n8    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe9_1   m9_1   n8    n9     n9    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe9_2   m9_2   n8    m9_1   n9    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe9_3   m9_3   n8    m9_2   n9    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe9_4   m9_4   n8    m9_3   n9    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe9_5   m9_5   n8    m9_4   n9    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe9_6   m9_6   n8    m9_5   n9    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe9_7   m9_7   n8    m9_6   n9    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe9_8   n8     n8    m9_7   n9    sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe10_1  m10_1  n9    n10    n10   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe10_2  m10_2  n9    m10_1  n10   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe10_3  m10_3  n9    m10_2  n10   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe10_4  m10_4  n9    m10_3  n10   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe10_5  m10_5  n9    m10_4  n10   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe10_6  m10_6  n9    m10_5  n10   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe10_7  m10_7  n9    m10_6  n10   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe10_8  n9     n9    m10_7  n10   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe11_1  m11_1  n10   n11    n11   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe11_2  m11_2  n10   m11_1  n11   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe11_3  m11_3  n10   m11_2  n11   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe11_4  m11_4  n10   m11_3  n11   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe11_5  m11_5  n10   m11_4  n11   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe11_6  m11_6  n10   m11_5  n11   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe11_7  m11_7  n10   m11_6  n11   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe11_8  n10    n10   m11_7  n11   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe12_1  m12_1  n11   n12    n12   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe12_2  m12_2  n11   m12_1  n12   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe12_3  m12_3  n11   m12_2  n12   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe12_4  m12_4  n11   m12_3  n12   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe12_5  m12_5  n11   m12_4  n12   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe12_6  m12_6  n11   m12_5  n12   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe12_7  m12_7  n11   m12_6  n12   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe12_8  n11    n11   m12_7  n12   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe13_1  m13_1  n12   n13    n13   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe13_2  m13_2  n12   m13_1  n13   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe13_3  m13_3  n12   m13_2  n13   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe13_4  m13_4  n12   m13_3  n13   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe13_5  m13_5  n12   m13_4  n13   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe13_6  m13_6  n12   m13_5  n13   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe13_7  m13_7  n12   m13_6  n13   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe13_8  n12    n12   m13_7  n13   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe14_1  m14_1  n13   n14    n14   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe14_2  m14_2  n13   m14_1  n14   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe14_3  m14_3  n13   m14_2  n14   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe14_4  m14_4  n13   m14_3  n14   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe14_5  m14_5  n13   m14_4  n14   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe14_6  m14_6  n13   m14_5  n14   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe14_7  m14_7  n13   m14_6  n14   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe14_8  n13    n13   m14_7  n14   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe15_1  m15_1  n14   n15    n15   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe15_2  m15_2  n14   m15_1  n15   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe15_3  m15_3  n14   m15_2  n15   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe15_4  m15_4  n14   m15_3  n15   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe15_5  m15_5  n14   m15_4  n15   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe15_6  m15_6  n14   m15_5  n15   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe15_7  m15_7  n14   m15_6  n15   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe15_8  n14    n14   m15_7  n15   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe16_1  m16_1  n15   n16    n16   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe16_2  m16_2  n15   m16_1  n16   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe16_3  m16_3  n15   m16_2  n16   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe16_4  m16_4  n15   m16_3  n16   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe16_5  m16_5  n15   m16_4  n16   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe16_6  m16_6  n15   m16_5  n16   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe16_7  m16_7  n15   m16_6  n16   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe16_8  n15    n15   m16_7  n16   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe17_1  m17_1  n16   n17    n17   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe17_2  m17_2  n16   m17_1  n17   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe17_3  m17_3  n16   m17_2  n17   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe17_4  m17_4  n16   m17_3  n17   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe17_5  m17_5  n16   m17_4  n17   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe17_6  m17_6  n16   m17_5  n17   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe17_7  m17_7  n16   m17_6  n17   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe17_8  n16    n16   m17_7  n17   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe18_1  m18_1  n17   n18    n18   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe18_2  m18_2  n17   m18_1  n18   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe18_3  m18_3  n17   m18_2  n18   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe18_4  m18_4  n17   m18_3  n18   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe18_5  m18_5  n17   m18_4  n18   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe18_6  m18_6  n17   m18_5  n18   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe18_7  m18_7  n17   m18_6  n18   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe18_8  n17    n17   m18_7  n18   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe19_1  m19_1  n18   n19    n19   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe19_2  m19_2  n18   m19_1  n19   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe19_3  m19_3  n18   m19_2  n19   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe19_4  m19_4  n18   m19_3  n19   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe19_5  m19_5  n18   m19_4  n19   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe19_6  m19_6  n18   m19_5  n19   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe19_7  m19_7  n18   m19_6  n19   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe19_8  n18    n18   m19_7  n19   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe20_1  m20_1  n19   n20    n20   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe20_2  m20_2  n19   m20_1  n20   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe20_3  m20_3  n19   m20_2  n20   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe20_4  m20_4  n19   m20_3  n20   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe20_5  m20_5  n19   m20_4  n20   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe20_6  m20_6  n19   m20_5  n20   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe20_7  m20_7  n19   m20_6  n20   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe20_8  n19    n19   m20_7  n20   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe21_1  m21_1  n20   n21    n21   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe21_2  m21_2  n20   m21_1  n21   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe21_3  m21_3  n20   m21_2  n21   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe21_4  m21_4  n20   m21_3  n21   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe21_5  m21_5  n20   m21_4  n21   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe21_6  m21_6  n20   m21_5  n21   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe21_7  m21_7  n20   m21_6  n21   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe21_8  n20    n20   m21_7  n21   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe22_1  m22_1  n21   n22    n22   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe22_2  m22_2  n21   m22_1  n22   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe22_3  m22_3  n21   m22_2  n22   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe22_4  m22_4  n21   m22_3  n22   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe22_5  m22_5  n21   m22_4  n22   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe22_6  m22_6  n21   m22_5  n22   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe22_7  m22_7  n21   m22_6  n22   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe22_8  n21    n21   m22_7  n22   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe23_1  m23_1  n22   n23    n23   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe23_2  m23_2  n22   m23_1  n23   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe23_3  m23_3  n22   m23_2  n23   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe23_4  m23_4  n22   m23_3  n23   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe23_5  m23_5  n22   m23_4  n23   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe23_6  m23_6  n22   m23_5  n23   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe23_7  m23_7  n22   m23_6  n23   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe23_8  n22    n22   m23_7  n23   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe24_1  m24_1  n23   n24    n24   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe24_2  m24_2  n23   m24_1  n24   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe24_3  m24_3  n23   m24_2  n24   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe24_4  m24_4  n23   m24_3  n24   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe24_5  m24_5  n23   m24_4  n24   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe24_6  m24_6  n23   m24_5  n24   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe24_7  m24_7  n23   m24_6  n24   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe24_8  n23    n23   m24_7  n24   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe25_1  m25_1  n24   n25    n25   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe25_2  m25_2  n24   m25_1  n25   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe25_3  m25_3  n24   m25_2  n25   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe25_4  m25_4  n24   m25_3  n25   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe25_5  m25_5  n24   m25_4  n25   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe25_6  m25_6  n24   m25_5  n25   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe25_7  m25_7  n24   m25_6  n25   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe25_8  n24    n24   m25_7  n25   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe26_1  m26_1  n25   n26    n26   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe26_2  m26_2  n25   m26_1  n26   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe26_3  m26_3  n25   m26_2  n26   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe26_4  m26_4  n25   m26_3  n26   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe26_5  m26_5  n25   m26_4  n26   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe26_6  m26_6  n25   m26_5  n26   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe26_7  m26_7  n25   m26_6  n26   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe26_8  n25    n25   m26_7  n26   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe27_1  m27_1  n26   n27    n27   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe27_2  m27_2  n26   m27_1  n27   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe27_3  m27_3  n26   m27_2  n27   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe27_4  m27_4  n26   m27_3  n27   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe27_5  m27_5  n26   m27_4  n27   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe27_6  m27_6  n26   m27_5  n27   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe27_7  m27_7  n26   m27_6  n27   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe27_8  n26    n26   m27_7  n27   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe28_1  m28_1  n27   n28    n28   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe28_2  m28_2  n27   m28_1  n28   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe28_3  m28_3  n27   m28_2  n28   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe28_4  m28_4  n27   m28_3  n28   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe28_5  m28_5  n27   m28_4  n28   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe28_6  m28_6  n27   m28_5  n28   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe28_7  m28_7  n27   m28_6  n28   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe28_8  n27    n27   m28_7  n28   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe29_1  m29_1  n28   n29    n29   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe29_2  m29_2  n28   m29_1  n29   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe29_3  m29_3  n28   m29_2  n29   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe29_4  m29_4  n28   m29_3  n29   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe29_5  m29_5  n28   m29_4  n29   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe29_6  m29_6  n28   m29_5  n29   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe29_7  m29_7  n28   m29_6  n29   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe29_8  n28    n28   m29_7  n29   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe30_1  m30_1  n29   n30    n30   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe30_2  m30_2  n29   m30_1  n30   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe30_3  m30_3  n29   m30_2  n30   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe30_4  m30_4  n29   m30_3  n30   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe30_5  m30_5  n29   m30_4  n30   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe30_6  m30_6  n29   m30_5  n30   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe30_7  m30_7  n29   m30_6  n30   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe30_8  n29    n29   m30_7  n30   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe31_1  m31_1  n30   n31    n31   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe31_2  m31_2  n30   m31_1  n31   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe31_3  m31_3  n30   m31_2  n31   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe31_4  m31_4  n30   m31_3  n31   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe31_5  m31_5  n30   m31_4  n31   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe31_6  m31_6  n30   m31_5  n31   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe31_7  m31_7  n30   m31_6  n31   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe31_8  n30    n30   m31_7  n31   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe32_1  m32_1  n31   n32    n32   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe32_2  m32_2  n31   m32_1  n32   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe32_3  m32_3  n31   m32_2  n32   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe32_4  m32_4  n31   m32_3  n32   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe32_5  m32_5  n31   m32_4  n32   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe32_6  m32_6  n31   m32_5  n32   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe32_7  m32_7  n31   m32_6  n32   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe32_8  n31    n31   m32_7  n32   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe33_1  m33_1  n32   n33    n33   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe33_2  m33_2  n32   m33_1  n33   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe33_3  m33_3  n32   m33_2  n33   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe33_4  m33_4  n32   m33_3  n33   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe33_5  m33_5  n32   m33_4  n33   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe33_6  m33_6  n32   m33_5  n33   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe33_7  m33_7  n32   m33_6  n33   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe33_8  n32    n32   m33_7  n33   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe34_1  m34_1  n33   n34    n34   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe34_2  m34_2  n33   m34_1  n34   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe34_3  m34_3  n33   m34_2  n34   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe34_4  m34_4  n33   m34_3  n34   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe34_5  m34_5  n33   m34_4  n34   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe34_6  m34_6  n33   m34_5  n34   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe34_7  m34_7  n33   m34_6  n34   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe34_8  n33    n33   m34_7  n34   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe35_1  m35_1  n34   n35    n35   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe35_2  m35_2  n34   m35_1  n35   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe35_3  m35_3  n34   m35_2  n35   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe35_4  m35_4  n34   m35_3  n35   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe35_5  m35_5  n34   m35_4  n35   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe35_6  m35_6  n34   m35_5  n35   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe35_7  m35_7  n34   m35_6  n35   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe35_8  n34    n34   m35_7  n35   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe36_1  m36_1  n35   n36    n36   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe36_2  m36_2  n35   m36_1  n36   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe36_3  m36_3  n35   m36_2  n36   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe36_4  m36_4  n35   m36_3  n36   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe36_5  m36_5  n35   m36_4  n36   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe36_6  m36_6  n35   m36_5  n36   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe36_7  m36_7  n35   m36_6  n36   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe36_8  n35    n35   m36_7  n36   sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe37_1  m37_1  n36   store  store sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe37_2  m37_2  n36   m37_1  store sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe37_3  m37_3  n36   m37_2  store sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe37_4  m37_4  n36   m37_3  store sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe37_5  m37_5  n36   m37_4  store sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe37_6  m37_6  n36   m37_5  store sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe37_7  m37_7  n36   m37_6  store sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78
xe37_8  n36    n36   m37_7  store sky130_fd_pr__pfet_01v8_lvt w=0.6 l=8.85 ad=0.17 as=0.17 pd=1.78 ps=1.78

* ----------------------------------------------------------------------------
* Capacitive divider
* ----------------------------------------------------------------------------

* The picoamp stack cannot charge the well junctions on a store ramp, so the
* tap would lag by tens of ms and its trip would depend on where the store
* came from. MIM capacitors feed every node its share of the ramp current
* instead: nodes 19 to 36 from the store, nodes 2 to 18 from the node 18
* above and node 1 from node 10, so no MIM sees more than 18/37 of the store
* (4.9 V at 10 V). Each feed is sized so that node k moves by k/37 of the
* store. It carries k times the node's own load plus the share of every node
* it passes on, divided by its own voltage ratio. The loads are the comparator
* input at tap 2 (60 fF), the wire load at node 20 and the pd2nw well
* junction at tt. Its capacitance at the bias of a 9.25 V store is 30 fF at
* node 1 falling to 15 fF at node 36, and the charge it takes from 0 V to that
* bias, divided by the bias, is 8 % to 29 % more. Each junction load is
* counted 40 % of the way from the first figure to the second, and every feed
* but those of nodes 2 and 20 is then made 15 % larger. The 15 % puts the
* first trip after a charge from empty and the trip after a 0.5 V move both
* within their rows at tt, ss_cold and ff_hot (5 % to 25 % tried in the lim
* testbench). At 25 % the first trip at tt came 77 mV early.
* The element capacitances lie between neighbouring nodes and are equal in
* every element, so they need no feed. Node 1 hangs from node 10 because its
* 1.3 fF share from node 19 is below the smallest MIM. Bottom plates (c1)
* face the upper node.
xcf1   n1    n10   sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
xcf2   n2    n20   sky130_fd_pr__cap_mim_m3_1 w=2.13 l=2.13
xcf3   n3    n21   sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
xcf4   n4    n22   sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65
xcf5   n5    n23   sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83
xcf6   n6    n24   sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99
xcf7   n7    n25   sky130_fd_pr__cap_mim_m3_1 w=2.13 l=2.13
xcf8   n8    n26   sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
xcf9   n9    n27   sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37
xcf10  n10   n28   sky130_fd_pr__cap_mim_m3_1 w=2.66 l=2.66
xcf11  n11   n29   sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xcf12  n12   n30   sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcf13  n13   n31   sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.78
xcf14  n14   n32   sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86
xcf15  n15   n33   sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xcf16  n16   n34   sky130_fd_pr__cap_mim_m3_1 w=3.03 l=3.03
xcf17  n17   n35   sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11
xcf18  n18   n36   sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
xcs19  n19   store sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
xcs20  n20   store sky130_fd_pr__cap_mim_m3_1 w=29.52 l=29.52
xcs21  n21   store sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcs22  n22   store sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27
xcs23  n23   store sky130_fd_pr__cap_mim_m3_1 w=4.59 l=4.59
xcs24  n24   store sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcs25  n25   store sky130_fd_pr__cap_mim_m3_1 w=5.28 l=5.28
xcs26  n26   store sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
xcs27  n27   store sky130_fd_pr__cap_mim_m3_1 w=6.10 l=6.10
xcs28  n28   store sky130_fd_pr__cap_mim_m3_1 w=6.73 l=6.73
xcs29  n29   store sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xcs30  n30   store sky130_fd_pr__cap_mim_m3_1 w=7.82 l=7.82
xcs31  n31   store sky130_fd_pr__cap_mim_m3_1 w=8.62 l=8.62
xcs32  n32   store sky130_fd_pr__cap_mim_m3_1 w=9.64 l=9.64
xcs33  n33   store sky130_fd_pr__cap_mim_m3_1 w=10.98 l=10.98
xcs34  n34   store sky130_fd_pr__cap_mim_m3_1 w=12.92 l=12.92
xcs35  n35   store sky130_fd_pr__cap_mim_m3_1 w=16.13 l=16.13
xcs36  n36   store sky130_fd_pr__cap_mim_m3_1 w=23.23 l=23.23

* Tap 2 is also held by a divider of ten 1.66 pF units from node 20 (1 up, 9
* down), so its ratio rests on MIM matching rather than on the well estimate.
* At ss and 70 C the well junctions drain the small feeds of the middle nodes
* during a fill from empty, and the stack drags the tap after them. With
* 16.6 pF the tap follows node 20 through a fill, where 2.1 pF let the first
* trip come 0.41 V past the slow-ramp trip. Node 20 carries 1.5 pF more feed
* for it.
xct1   n2    n20   sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xcb1   n2    vss   sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xcb2   n2    vss   sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xcb3   n2    vss   sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xcb4   n2    vss   sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xcb5   n2    vss   sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xcb6   n2    vss   sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xcb7   n2    vss   sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xcb8   n2    vss   sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
xcb9   n2    vss   sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwct   n20   vss  12f  $ wire load

* Well to substrate junction of each element as a wire load would carry it,
* since the pfet model omits it. Each well is estimated at 110 um2 with 42 um
* of edge.
xnw1   vss   n1     sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw2   vss   n2     sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw3   vss   n3     sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw4   vss   n4     sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw5   vss   n5     sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw6   vss   n6     sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw7   vss   n7     sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw8   vss   n8     sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw9   vss   n9     sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw10  vss   n10    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw11  vss   n11    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw12  vss   n12    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw13  vss   n13    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw14  vss   n14    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw15  vss   n15    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw16  vss   n16    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw17  vss   n17    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw18  vss   n18    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw19  vss   n19    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw20  vss   n20    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw21  vss   n21    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw22  vss   n22    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw23  vss   n23    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw24  vss   n24    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw25  vss   n25    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw26  vss   n26    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw27  vss   n27    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw28  vss   n28    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw29  vss   n29    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw30  vss   n30    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw31  vss   n31    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw32  vss   n32    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw33  vss   n33    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw34  vss   n34    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw35  vss   n35    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw36  vss   n36    sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load
xnw37  vss   store  sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=42  $ wire load

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

xcmp   rail  n2    vref  full  vss cedstore_cmp

.ends cedstore_lim
