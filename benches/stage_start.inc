* Power-stage start state
foreach name vdd sel1 sel2 sel3 sel4 above2 above3 above4 vmax1 vmax2 vmax3 vmax4 selh1 selh2 selh3 selh4 selb1 selb2 selb3 selb4 aboveh2 aboveh3 aboveh4 aboveb2 aboveb3 aboveb4
  let start = v($name)[0]
  echo "start_{$name}_v = $&start"
end
