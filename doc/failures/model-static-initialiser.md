# Phase error taken once at time zero

The runner's error monitor declared its DIV time with an initialiser inside an always block. Such a
variable is static, so the initialiser ran once at time zero and every trace line held the same
time and zero error. The value is now assigned in the block body on each edge, and blocks with
declarations elsewhere in the model were checked for the same pattern.
