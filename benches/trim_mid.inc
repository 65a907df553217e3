* TRIM at the mid code, 64, through the chip's register output resistance
vtrim6 ntrim6 0 {vdd}
vtrim5 ntrim5 0 0
vtrim4 ntrim4 0 0
vtrim3 ntrim3 0 0
vtrim2 ntrim2 0 0
vtrim1 ntrim1 0 0
vtrim0 ntrim0 0 0
rtrim6 ntrim6 trim6 1k
rtrim5 ntrim5 trim5 1k
rtrim4 ntrim4 trim4 1k
rtrim3 ntrim3 trim3 1k
rtrim2 ntrim2 trim2 1k
rtrim1 ntrim1 trim1 1k
rtrim0 ntrim0 trim0 1k
