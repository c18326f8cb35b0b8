* OGLIT measurement test: two ramped sources with known edges
Va a 0 PWL(0 0 1n 0 2n 1.8 11n 1.8 12n 0 21n 0 22n 1.8)
Vb b 0 PWL(0 0 3n 0 4n 1.8 13n 1.8 14n 0 26n 0 27n 1.8)
Ra a 0 1k
Rb b 0 1k

.tran 10p 30n
${measures}
.end
