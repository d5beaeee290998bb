// No figure can be negative, so -1 marks one that was not characterised at its corner.
localparam real NOT_CHARACTERISED = -1.0;

function automatic real corner_figure(input logic [127:0] corner, input logic [255:0] figure);
  // clk to q, worst bit, the later of the rw and rw_code benches with the extracted column
  if (corner == "tt"          && figure == "ACCESS_NS")  return 1.775;
  if (corner == "ss_1v62_m40" && figure == "ACCESS_NS")  return 2.841;
  if (corner == "ff_1v98_125" && figure == "ACCESS_NS")  return 1.367;
  if (corner == "sf_1v62_m40" && figure == "ACCESS_NS")  return 2.731;
  if (corner == "fs_1v98_125" && figure == "ACCESS_NS")  return 1.573;

  // input window, as driven by the rw bench
  if (corner == "tt"          && figure == "SETUP_NS")   return 1.0;
  if (corner == "tt"          && figure == "HOLD_NS")    return 0.1;
  if (corner == "ss_1v62_m40" && figure == "SETUP_NS")   return 1.0;
  if (corner == "ss_1v62_m40" && figure == "HOLD_NS")    return 0.1;
  if (corner == "ff_1v98_125" && figure == "SETUP_NS")   return 1.0;
  if (corner == "ff_1v98_125" && figure == "HOLD_NS")    return 0.1;
  if (corner == "sf_1v62_m40" && figure == "SETUP_NS")   return 1.0;
  if (corner == "sf_1v62_m40" && figure == "HOLD_NS")    return 0.1;
  if (corner == "fs_1v98_125" && figure == "SETUP_NS")   return 1.0;
  if (corner == "fs_1v98_125" && figure == "HOLD_NS")    return 0.1;

  // read energy
  // The tt figures are those of the model bench's block run at tt, to which the row
  // model_figures_current holds them. The other corners have no block run.
  if (corner == "tt"          && figure == "FIXED_PJ")   return 0.6087;
  if (corner == "tt"          && figure == "BIT_PJ")     return 0.1174;
  if (corner == "tt"          && figure == "RISE_PJ")    return 0.0468;
  if (corner == "tt"          && figure == "FALL_PJ")    return 0.01451;
  if (corner == "tt"          && figure == "GROUP_PJ")   return 0.1583;
  if (corner == "tt"          && figure == "GROUP_BOTH_PJ") return 0.2312;
  if (corner == "tt"          && figure == "TURN_PJ")    return 0.2471;
  if (corner == "tt"          && figure == "IDLE_PJ")    return 0.0620;

  if (corner == "tt"          && figure == "DECODE_PJ")  return 0.1040;
  if (corner == "tt"          && figure == "FIXED_TRUNCATED_PJ") return 0.5616;

  if (corner == "ss_1v62_m40" && figure == "FIXED_PJ")   return NOT_CHARACTERISED;
  if (corner == "ss_1v62_m40" && figure == "BIT_PJ")     return NOT_CHARACTERISED;
  if (corner == "ss_1v62_m40" && figure == "RISE_PJ")    return NOT_CHARACTERISED;
  if (corner == "ss_1v62_m40" && figure == "FALL_PJ")    return NOT_CHARACTERISED;
  if (corner == "ss_1v62_m40" && figure == "GROUP_PJ")   return NOT_CHARACTERISED;
  if (corner == "ss_1v62_m40" && figure == "GROUP_BOTH_PJ") return NOT_CHARACTERISED;
  if (corner == "ss_1v62_m40" && figure == "TURN_PJ")    return NOT_CHARACTERISED;
  if (corner == "ss_1v62_m40" && figure == "IDLE_PJ")    return NOT_CHARACTERISED;
  if (corner == "ss_1v62_m40" && figure == "DECODE_PJ")  return NOT_CHARACTERISED;
  if (corner == "ss_1v62_m40" && figure == "FIXED_TRUNCATED_PJ") return NOT_CHARACTERISED;
  if (corner == "ff_1v98_125" && figure == "FIXED_PJ")   return NOT_CHARACTERISED;
  if (corner == "ff_1v98_125" && figure == "BIT_PJ")     return NOT_CHARACTERISED;
  if (corner == "ff_1v98_125" && figure == "RISE_PJ")    return NOT_CHARACTERISED;
  if (corner == "ff_1v98_125" && figure == "FALL_PJ")    return NOT_CHARACTERISED;
  if (corner == "ff_1v98_125" && figure == "GROUP_PJ")   return NOT_CHARACTERISED;
  if (corner == "ff_1v98_125" && figure == "GROUP_BOTH_PJ") return NOT_CHARACTERISED;
  if (corner == "ff_1v98_125" && figure == "TURN_PJ")    return NOT_CHARACTERISED;
  if (corner == "ff_1v98_125" && figure == "IDLE_PJ")    return NOT_CHARACTERISED;
  if (corner == "ff_1v98_125" && figure == "DECODE_PJ")  return NOT_CHARACTERISED;
  if (corner == "ff_1v98_125" && figure == "FIXED_TRUNCATED_PJ") return NOT_CHARACTERISED;
  if (corner == "sf_1v62_m40" && figure == "FIXED_PJ")   return NOT_CHARACTERISED;
  if (corner == "sf_1v62_m40" && figure == "BIT_PJ")     return NOT_CHARACTERISED;
  if (corner == "sf_1v62_m40" && figure == "RISE_PJ")    return NOT_CHARACTERISED;
  if (corner == "sf_1v62_m40" && figure == "FALL_PJ")    return NOT_CHARACTERISED;
  if (corner == "sf_1v62_m40" && figure == "GROUP_PJ")   return NOT_CHARACTERISED;
  if (corner == "sf_1v62_m40" && figure == "GROUP_BOTH_PJ") return NOT_CHARACTERISED;
  if (corner == "sf_1v62_m40" && figure == "TURN_PJ")    return NOT_CHARACTERISED;
  if (corner == "sf_1v62_m40" && figure == "IDLE_PJ")    return NOT_CHARACTERISED;
  if (corner == "sf_1v62_m40" && figure == "DECODE_PJ")  return NOT_CHARACTERISED;
  if (corner == "sf_1v62_m40" && figure == "FIXED_TRUNCATED_PJ") return NOT_CHARACTERISED;
  if (corner == "fs_1v98_125" && figure == "FIXED_PJ")   return NOT_CHARACTERISED;
  if (corner == "fs_1v98_125" && figure == "BIT_PJ")     return NOT_CHARACTERISED;
  if (corner == "fs_1v98_125" && figure == "RISE_PJ")    return NOT_CHARACTERISED;
  if (corner == "fs_1v98_125" && figure == "FALL_PJ")    return NOT_CHARACTERISED;
  if (corner == "fs_1v98_125" && figure == "GROUP_PJ")   return NOT_CHARACTERISED;
  if (corner == "fs_1v98_125" && figure == "GROUP_BOTH_PJ") return NOT_CHARACTERISED;
  if (corner == "fs_1v98_125" && figure == "TURN_PJ")    return NOT_CHARACTERISED;
  if (corner == "fs_1v98_125" && figure == "IDLE_PJ")    return NOT_CHARACTERISED;
  if (corner == "fs_1v98_125" && figure == "DECODE_PJ")  return NOT_CHARACTERISED;
  if (corner == "fs_1v98_125" && figure == "FIXED_TRUNCATED_PJ") return NOT_CHARACTERISED;
  return NOT_CHARACTERISED;
endfunction
