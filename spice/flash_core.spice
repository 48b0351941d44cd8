.subckt flash_core VDD VDDCLK VSS VGB VRT VRB INP INN CKP CKN CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28
+ TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42
+ TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56
+ TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70
+ TRIM71 TRIM72 TRIM73 TRIM74 TRIM75 TRIM76 TRIM77 TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83 TRIM84
+ TRIM85 TRIM86 TRIM87 TRIM88 TRIM89
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13
+ THERM14 THERM15
+ CLKOUT

* BIAS
xbias VDD VSS VGB CAL NBIAS PBIAS CALH CALHB bias

* CLOCK
xclock VDDCLK VDD VSS CKP CKN VGB NBIAS GATE GATED STROBE CLKOUT clock_buffer

* SIGNAL PATH
xsampler INP INN GATE GATED HOLDP HOLDN VSS sampler
xbuffer VDD VSS HOLDP HOLDN PBIAS OUTP OUTN hold_buffer
xladder VDD VSS VRT VRB PBIAS
+ REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 REF9 REF10 REF11 REF12 REF13 REF14 REF15
+ ladder

* COMPARATORS
xbank VDD VSS OUTP OUTN
+ REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 REF9 REF10 REF11 REF12 REF13 REF14 REF15
+ STROBE CALH CALHB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28
+ TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42
+ TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56
+ TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70
+ TRIM71 TRIM72 TRIM73 TRIM74 TRIM75 TRIM76 TRIM77 TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83 TRIM84
+ TRIM85 TRIM86 TRIM87 TRIM88 TRIM89
+ NBIAS
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13
+ THERM14 THERM15
+ comparator_bank

* WIRE LOADS
* The bus and STROBE run across all fifteen slices, about 150 um at 0.2 fF/um.
xwire_gate GATE VSS cparasitic c=5f
xwire_gated GATED VSS cparasitic c=5f
xwire_holdp HOLDP VSS cparasitic c=2f
xwire_holdn HOLDN VSS cparasitic c=2f
xwire_outp OUTP VSS cparasitic c=30f
xwire_outn OUTN VSS cparasitic c=30f
xwire_strobe STROBE VSS cparasitic c=30f
xwire_calh CALH VSS cparasitic c=30f
xwire_calhb CALHB VSS cparasitic c=30f
.ends flash_core
