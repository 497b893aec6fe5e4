* Bench levels: supply, references and bias reference.

vdd vdd 0 {vdd}
.include references.sp
ibias vdd ibias 10u
