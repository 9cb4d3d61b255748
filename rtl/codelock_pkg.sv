`timescale 1ns / 1ps

// Functions shared by the controller's modules
package codelock_pkg;

    // Bits set, counted one by one: Icarus's $countones reads uninitialised
    // memory when it is called from procedural code.
    function automatic logic [3:0] ones(input logic [7:0] value);
        logic [3:0] total = '0;
        for (int i = 0; i < 8; i++)
            total = total + 4'(value[i]);
        return total;
    endfunction

endpackage
