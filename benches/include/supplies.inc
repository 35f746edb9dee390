* SUPPLIES AND REFERENCES
.param vrefh_level=0.31 vrefl_level=0.06
Vvccd vccd 0 {vccd}
Vrefh refh_source 0 {vrefh_level}
Rrefh refh_source vrefh 20
Vrefl refl_source 0 {vrefl_level}
Rrefl refl_source vrefl 20

* BIAS CURRENT
* 10 uA from a bench source of 10 MOhm output resistance
Ibias 0 ibias_source 10u
Rbias_source ibias_source 0 10meg
Rbias_series ibias_source ibias 1k
