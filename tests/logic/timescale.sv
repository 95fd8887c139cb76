// Time unit for the RTL in Icarus, listed first on the command line
`timescale 1ns / 1fs
