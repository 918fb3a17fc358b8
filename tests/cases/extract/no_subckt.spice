* a file with a comment and no .subckt
.end
