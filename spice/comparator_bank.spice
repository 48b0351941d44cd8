.subckt comparator_bank VDD VSS OUTP OUTN
+ REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 REF9 REF10 REF11 REF12 REF13 REF14 REF15
+ STROBE CALH CALHB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29
+ TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44
+ TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59
+ TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74
+ TRIM75 TRIM76 TRIM77 TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83 TRIM84 TRIM85 TRIM86 TRIM87 TRIM88 TRIM89
+ NBIAS
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15

* SLICES
* Slice k trips at (k - 8) * 50 mV, from tap k against tap 16 - k.
xslice1 VDD VSS OUTP OUTN REF1 REF15 STROBE CALH CALHB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 NBIAS THERM1 OUTB1 comparator
xslice2 VDD VSS OUTP OUTN REF2 REF14 STROBE CALH CALHB TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 NBIAS THERM2 OUTB2 comparator
xslice3 VDD VSS OUTP OUTN REF3 REF13 STROBE CALH CALHB TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 NBIAS THERM3 OUTB3 comparator
xslice4 VDD VSS OUTP OUTN REF4 REF12 STROBE CALH CALHB TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 NBIAS THERM4 OUTB4 comparator
xslice5 VDD VSS OUTP OUTN REF5 REF11 STROBE CALH CALHB TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 NBIAS THERM5 OUTB5 comparator
xslice6 VDD VSS OUTP OUTN REF6 REF10 STROBE CALH CALHB TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 NBIAS THERM6 OUTB6 comparator
xslice7 VDD VSS OUTP OUTN REF7 REF9 STROBE CALH CALHB TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 NBIAS THERM7 OUTB7 comparator
xslice8 VDD VSS OUTP OUTN REF8 REF8 STROBE CALH CALHB TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 NBIAS THERM8 OUTB8 comparator
xslice9 VDD VSS OUTP OUTN REF9 REF7 STROBE CALH CALHB TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 NBIAS THERM9 OUTB9 comparator
xslice10 VDD VSS OUTP OUTN REF10 REF6 STROBE CALH CALHB TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 NBIAS THERM10 OUTB10 comparator
xslice11 VDD VSS OUTP OUTN REF11 REF5 STROBE CALH CALHB TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 NBIAS THERM11 OUTB11 comparator
xslice12 VDD VSS OUTP OUTN REF12 REF4 STROBE CALH CALHB TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 NBIAS THERM12 OUTB12 comparator
xslice13 VDD VSS OUTP OUTN REF13 REF3 STROBE CALH CALHB TRIM72 TRIM73 TRIM74 TRIM75 TRIM76 TRIM77 NBIAS THERM13 OUTB13 comparator
xslice14 VDD VSS OUTP OUTN REF14 REF2 STROBE CALH CALHB TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83 NBIAS THERM14 OUTB14 comparator
xslice15 VDD VSS OUTP OUTN REF15 REF1 STROBE CALH CALHB TRIM84 TRIM85 TRIM86 TRIM87 TRIM88 TRIM89 NBIAS THERM15 OUTB15 comparator

* WIRE LOADS
* Each slice is about 10 um wide, so a stub to the bus or a tap is about 10 um at 0.2 fF/um.
xwire_outp1 OUTP VSS cparasitic C=2f
xwire_outn1 OUTN VSS cparasitic C=2f
xwire_outp2 OUTP VSS cparasitic C=2f
xwire_outn2 OUTN VSS cparasitic C=2f
xwire_outp3 OUTP VSS cparasitic C=2f
xwire_outn3 OUTN VSS cparasitic C=2f
xwire_outp4 OUTP VSS cparasitic C=2f
xwire_outn4 OUTN VSS cparasitic C=2f
xwire_outp5 OUTP VSS cparasitic C=2f
xwire_outn5 OUTN VSS cparasitic C=2f
xwire_outp6 OUTP VSS cparasitic C=2f
xwire_outn6 OUTN VSS cparasitic C=2f
xwire_outp7 OUTP VSS cparasitic C=2f
xwire_outn7 OUTN VSS cparasitic C=2f
xwire_outp8 OUTP VSS cparasitic C=2f
xwire_outn8 OUTN VSS cparasitic C=2f
xwire_outp9 OUTP VSS cparasitic C=2f
xwire_outn9 OUTN VSS cparasitic C=2f
xwire_outp10 OUTP VSS cparasitic C=2f
xwire_outn10 OUTN VSS cparasitic C=2f
xwire_outp11 OUTP VSS cparasitic C=2f
xwire_outn11 OUTN VSS cparasitic C=2f
xwire_outp12 OUTP VSS cparasitic C=2f
xwire_outn12 OUTN VSS cparasitic C=2f
xwire_outp13 OUTP VSS cparasitic C=2f
xwire_outn13 OUTN VSS cparasitic C=2f
xwire_outp14 OUTP VSS cparasitic C=2f
xwire_outn14 OUTN VSS cparasitic C=2f
xwire_outp15 OUTP VSS cparasitic C=2f
xwire_outn15 OUTN VSS cparasitic C=2f
xwire_refp1 REF1 VSS cparasitic C=2f
xwire_refn1 REF15 VSS cparasitic C=2f
xwire_refp2 REF2 VSS cparasitic C=2f
xwire_refn2 REF14 VSS cparasitic C=2f
xwire_refp3 REF3 VSS cparasitic C=2f
xwire_refn3 REF13 VSS cparasitic C=2f
xwire_refp4 REF4 VSS cparasitic C=2f
xwire_refn4 REF12 VSS cparasitic C=2f
xwire_refp5 REF5 VSS cparasitic C=2f
xwire_refn5 REF11 VSS cparasitic C=2f
xwire_refp6 REF6 VSS cparasitic C=2f
xwire_refn6 REF10 VSS cparasitic C=2f
xwire_refp7 REF7 VSS cparasitic C=2f
xwire_refn7 REF9 VSS cparasitic C=2f
xwire_refp8 REF8 VSS cparasitic C=2f
xwire_refn8 REF8 VSS cparasitic C=2f
xwire_refp9 REF9 VSS cparasitic C=2f
xwire_refn9 REF7 VSS cparasitic C=2f
xwire_refp10 REF10 VSS cparasitic C=2f
xwire_refn10 REF6 VSS cparasitic C=2f
xwire_refp11 REF11 VSS cparasitic C=2f
xwire_refn11 REF5 VSS cparasitic C=2f
xwire_refp12 REF12 VSS cparasitic C=2f
xwire_refn12 REF4 VSS cparasitic C=2f
xwire_refp13 REF13 VSS cparasitic C=2f
xwire_refn13 REF3 VSS cparasitic C=2f
xwire_refp14 REF14 VSS cparasitic C=2f
xwire_refn14 REF2 VSS cparasitic C=2f
xwire_refp15 REF15 VSS cparasitic C=2f
xwire_refn15 REF1 VSS cparasitic C=2f
xwire_outb1 OUTB1 VSS cparasitic C=1f
xwire_outb2 OUTB2 VSS cparasitic C=1f
xwire_outb3 OUTB3 VSS cparasitic C=1f
xwire_outb4 OUTB4 VSS cparasitic C=1f
xwire_outb5 OUTB5 VSS cparasitic C=1f
xwire_outb6 OUTB6 VSS cparasitic C=1f
xwire_outb7 OUTB7 VSS cparasitic C=1f
xwire_outb8 OUTB8 VSS cparasitic C=1f
xwire_outb9 OUTB9 VSS cparasitic C=1f
xwire_outb10 OUTB10 VSS cparasitic C=1f
xwire_outb11 OUTB11 VSS cparasitic C=1f
xwire_outb12 OUTB12 VSS cparasitic C=1f
xwire_outb13 OUTB13 VSS cparasitic C=1f
xwire_outb14 OUTB14 VSS cparasitic C=1f
xwire_outb15 OUTB15 VSS cparasitic C=1f
.ends comparator_bank
