# Test case: garbled records for spectrum.tcl, each an edit of a coherent sine of 4096 points
short   {length 4095}
long    {length 4097}
empty   {length 0}
nan     {point 100 NaN}
inf     {point 4095 Inf}
minus_inf {point 0 -Inf}
word    {point 2000 one}
blank   {point 17 {}}
