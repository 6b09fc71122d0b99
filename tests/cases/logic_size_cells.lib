library (logic_size_cells) {
  time_unit : "1ps";
  cell (AND2x2_ASAP7_75t_R) {
    area : 0.08748;
    pin (Y) { direction : output; function : "(A * B)"; }
  }
  cell (AND2x4_ASAP7_75t_R) {
    area : 0.1458;
    pin (Y) { direction : output; function : "(A * B)"; }
  }
  cell (AOI21x1_ASAP7_75t_R) {
    area : 0.11664;
    pin (Y) { direction : output; function : "(!((A1 * A2) + B))"; }
  }
  cell (BUFx6f_ASAP7_75t_R) {
    area : 0.1458;
    pin (Y) { direction : output; function : "A"; }
  }
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    area : 0.37908;
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (QN) { direction : output; function : "IQN"; }
  }
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (Y) { direction : output; function : "(!A)"; }
  }
  cell (TIEHIx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (H) { direction : output; function : "1"; }
  }
  cell (XNOR2x1_ASAP7_75t_R) {
    area : 0.17496;
    pin (Y) { direction : output; function : "(!(A ^ B))"; }
  }
  cell (XOR2x2_ASAP7_75t_R) {
    area : 0.16038;
    pin (Y) { direction : output; function : "(A ^ B)"; }
  }
}
