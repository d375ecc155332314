// ============================================================================
// model_values.sv  fitted parameters read from the command line
// ============================================================================
package model_values;

    localparam real PERIOD = 1.0 / 256.0e3;
    localparam int  BITS   = 10;
    localparam int  POLES  = 8;
    localparam int  ORDER  = 5;

    function automatic real value(input string name);
        real found;
        if (!$value$plusargs({name, "=%f"}, found)) $fatal(1, "model parameter %s is missing", name);
        return found;
    endfunction

    function automatic real clip(input real x, input real limit);
        return x > limit ? limit : (x < -limit ? -limit : x);
    endfunction

endpackage
