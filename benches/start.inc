* Whole-circuit start state
foreach node vdd env
  let start_value = v($node)[0]
  echo start_{$node}_v = $&start_value
end
foreach node pg sel1 sel2 sel3 sel4 above2 above3 above4 vmax1 vmax2 vmax3 vmax4
+ selh1 selh2 selh3 selh4 selb1 selb2 selb3 selb4 aboveh2 aboveh3 aboveh4 aboveb2 aboveb3 aboveb4
  let start_value = v(xdut.$node)[0]
  echo start_{$node}_v = $&start_value
end
