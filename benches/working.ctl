* Working-state check, read inside a .control block after the deck has set
* ws_vref (VREF) and ws_r1 (the drop across R1) at the DC point that it uses.
* The weak and dead states reach 0.32 V at most and carry almost nothing in R1.
let ws_bad = (ws_vref lt 0.5) + (ws_r1 lt 0.04)
if ws_bad gt 0
  echo "Error: not the working state: VREF = $&ws_vref V, R1 drop = $&ws_r1 V"
else
  echo "working state: VREF = $&ws_vref V, R1 drop = $&ws_r1 V"
end
