# Model test inputs

Parameter files in the layout that the model bench writes beside its parameter list
(balun_parameters.txt), written by hand.

| file | content |
|---|---|
| parameters.txt | six parameters with known values |
| no_equals.txt | a line without its equals sign |
| not_a_number.txt | a value that is not a number |
| repeated.txt | one parameter given twice |
| nan_value.txt | a value that is not finite |
| empty.txt | nothing |
