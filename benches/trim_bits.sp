* trim bits of bias_gm at CMOS levels, each from its binary digit of the parameter code
vtrim5 trim5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
