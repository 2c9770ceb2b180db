* TUNE code that wafer test cuts from the unpowered uncut die's capacitance C7
* A control-section fragment: cuncut in, exact and tunecode out.
* The tank needs a fixed capacitance, so the steps the bank holds, counted with the code-0
* part in steps of the die's own MIM, go as 1/C7. tunea and tuneb are the least-worst fit
* to the searched codes of the nine mixes of process and passives at 27 C (tune_rule);
* each of their readings lies 0.3 of a code or more inside its code.
let tunea = 311.7e-12
let tuneb = 16.82
let exact = tunea/cuncut - tuneb
let tunecode = floor(exact + 0.5)
if tunecode < 0
  let tunecode = 0
end
if tunecode > 7
  let tunecode = 7
end
