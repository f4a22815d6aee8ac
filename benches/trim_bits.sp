* trim bits of bias_gm at CMOS levels of the supply that feeds them, each from its binary digit of the parameter code
.subckt trim_bits supply trim5 trim4 trim3 trim2 trim1 trim0
etrim5 trim5 0 supply 0 {floor(code / 32) - 2 * floor(code / 64)}
etrim4 trim4 0 supply 0 {floor(code / 16) - 2 * floor(code / 32)}
etrim3 trim3 0 supply 0 {floor(code / 8) - 2 * floor(code / 16)}
etrim2 trim2 0 supply 0 {floor(code / 4) - 2 * floor(code / 8)}
etrim1 trim1 0 supply 0 {floor(code / 2) - 2 * floor(code / 4)}
etrim0 trim0 0 supply 0 {floor(code / 1) - 2 * floor(code / 2)}
.ends
