.include $ROOT/spice/comparator_bank.spice
.include $ROOT/spice/flash_core.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vgb vgb_source 0 1.5
rgb vgb_source vgb 10
vrt vrt_source 0 0.25
rrt vrt_source vrt 10
vrb vrb_source 0 -0.15
rrb vrb_source vrb 10

* CORE
xcore vdd vddclk 0 vgb vrt vrb inp inn ckp ckn cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ clkout flash_core

* TRIM AND CALIBRATION
* Every comparator sits at code 32, each line through 1 kohm as a logic cell drives it.
vtrim trim_high 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 trim_high trim5 1k
rtrim6 0 trim6 1k
rtrim7 0 trim7 1k
rtrim8 0 trim8 1k
rtrim9 0 trim9 1k
rtrim10 0 trim10 1k
rtrim11 trim_high trim11 1k
rtrim12 0 trim12 1k
rtrim13 0 trim13 1k
rtrim14 0 trim14 1k
rtrim15 0 trim15 1k
rtrim16 0 trim16 1k
rtrim17 trim_high trim17 1k
rtrim18 0 trim18 1k
rtrim19 0 trim19 1k
rtrim20 0 trim20 1k
rtrim21 0 trim21 1k
rtrim22 0 trim22 1k
rtrim23 trim_high trim23 1k
rtrim24 0 trim24 1k
rtrim25 0 trim25 1k
rtrim26 0 trim26 1k
rtrim27 0 trim27 1k
rtrim28 0 trim28 1k
rtrim29 trim_high trim29 1k
rtrim30 0 trim30 1k
rtrim31 0 trim31 1k
rtrim32 0 trim32 1k
rtrim33 0 trim33 1k
rtrim34 0 trim34 1k
rtrim35 trim_high trim35 1k
rtrim36 0 trim36 1k
rtrim37 0 trim37 1k
rtrim38 0 trim38 1k
rtrim39 0 trim39 1k
rtrim40 0 trim40 1k
rtrim41 trim_high trim41 1k
rtrim42 0 trim42 1k
rtrim43 0 trim43 1k
rtrim44 0 trim44 1k
rtrim45 0 trim45 1k
rtrim46 0 trim46 1k
rtrim47 trim_high trim47 1k
rtrim48 0 trim48 1k
rtrim49 0 trim49 1k
rtrim50 0 trim50 1k
rtrim51 0 trim51 1k
rtrim52 0 trim52 1k
rtrim53 trim_high trim53 1k
rtrim54 0 trim54 1k
rtrim55 0 trim55 1k
rtrim56 0 trim56 1k
rtrim57 0 trim57 1k
rtrim58 0 trim58 1k
rtrim59 trim_high trim59 1k
rtrim60 0 trim60 1k
rtrim61 0 trim61 1k
rtrim62 0 trim62 1k
rtrim63 0 trim63 1k
rtrim64 0 trim64 1k
rtrim65 trim_high trim65 1k
rtrim66 0 trim66 1k
rtrim67 0 trim67 1k
rtrim68 0 trim68 1k
rtrim69 0 trim69 1k
rtrim70 0 trim70 1k
rtrim71 trim_high trim71 1k
rtrim72 0 trim72 1k
rtrim73 0 trim73 1k
rtrim74 0 trim74 1k
rtrim75 0 trim75 1k
rtrim76 0 trim76 1k
rtrim77 trim_high trim77 1k
rtrim78 0 trim78 1k
rtrim79 0 trim79 1k
rtrim80 0 trim80 1k
rtrim81 0 trim81 1k
rtrim82 0 trim82 1k
rtrim83 trim_high trim83 1k
rtrim84 0 trim84 1k
rtrim85 0 trim85 1k
rtrim86 0 trim86 1k
rtrim87 0 trim87 1k
rtrim88 0 trim88 1k
rtrim89 trim_high trim89 1k
rcal 0 cal 1k

* LOGIC INPUTS
xload_therm1 therm1 0 cparasitic c=5f
xload_therm2 therm2 0 cparasitic c=5f
xload_therm3 therm3 0 cparasitic c=5f
xload_therm4 therm4 0 cparasitic c=5f
xload_therm5 therm5 0 cparasitic c=5f
xload_therm6 therm6 0 cparasitic c=5f
xload_therm7 therm7 0 cparasitic c=5f
xload_therm8 therm8 0 cparasitic c=5f
xload_therm9 therm9 0 cparasitic c=5f
xload_therm10 therm10 0 cparasitic c=5f
xload_therm11 therm11 0 cparasitic c=5f
xload_therm12 therm12 0 cparasitic c=5f
xload_therm13 therm13 0 cparasitic c=5f
xload_therm14 therm14 0 cparasitic c=5f
xload_therm15 therm15 0 cparasitic c=5f
xload_clkout clkout 0 cparasitic c=5f
