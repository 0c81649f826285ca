# delays in ns as characterise/liberty.tcl writes them, for the make tests
A SUM 0.17 0.16
A COUT 0.12 0.11
B SUM 0.19 0.16
B COUT 0.12 0.12
