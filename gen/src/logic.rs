//! Gate-level logic of the PA's thermometer decoder, from INV and NAND2 only.
//!
//! The PA takes its code n (0..N, N = R x C cells a side) as a binary word
//! B0 (least significant) .. B{k-1}, k = log2(N) + 1. Cell k = r * C + c
//! (row r, column c of an R x C arrangement) is active exactly when k < n.
//! With n = n_hi * C + n_lo (n_lo < C):
//!
//! - COL[c]   = n_lo > c           (column thermometer; COL[C-1] is always 0)
//! - RALL[r]  = n_hi > r           (every cell of row r is active)
//! - RSEL[r]  = n_hi == r          (row r is the partly filled row)
//!
//! and each cell forms its own enable locally from the lines of its row
//! and column: EN = NAND2(RALLB[r], NAND2(RSEL[r], COL[c])), which is
//! RALL[r] OR (RSEL[r] AND COL[c]). The decoder drives RALLB (the
//! complement of RALL), RSEL and COL[0..C-2]; the last column's COL input
//! is tied to ground. n = N sets only the top bit, and every code from N
//! up to 2^k - 1 has it set: RALL is then 1 for every row and the PA
//! saturates at N active cells.
//!
//! The thermometer of j bits is built recursively: with m the top bit and
//! t' the thermometer of the j-1 lower bits (width h = 2^(j-1)),
//! t[i] = m OR t'[i] for i < h and t[i] = m AND t'[i - h] for i >= h;
//! OR and AND are drawn as NAND2 with inverters.
//!
//! `decoder(r, c)` returns the gate netlist; `eval` evaluates any netlist
//! on input values, so tests can check every code.

use std::collections::{BTreeMap, HashMap};

/// The two gate kinds the decoder is built from.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum GateKind {
    Inv,
    Nand2,
}

/// One gate: inputs in order (A, B), one output net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Gate {
    pub name: String,
    pub kind: GateKind,
    pub inputs: Vec<String>,
    pub output: String,
}

/// A combinational netlist of gates with named inputs and outputs.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Netlist {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Outputs the logic makes constant 0: wired to ground by the user of
    /// the netlist, not driven by a gate.
    pub tied_low: Vec<String>,
    pub gates: Vec<Gate>,
}

/// A signal while the logic is built: a net or a constant.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
enum Sig {
    Net(String),
    Const(bool),
}

#[derive(Default)]
struct Builder {
    gates: Vec<Gate>,
    /// (kind, inputs) -> output net, so that an identical gate is made once.
    memo: HashMap<(GateKind, Vec<String>), String>,
    /// net -> its complement, where an inverter pair is known.
    complement: HashMap<String, String>,
    count: usize,
}

impl Builder {
    fn gate(&mut self, kind: GateKind, inputs: Vec<String>) -> String {
        let mut key_in = inputs.clone();
        if kind == GateKind::Nand2 {
            key_in.sort();
        }
        if let Some(o) = self.memo.get(&(kind, key_in.clone())) {
            return o.clone();
        }
        let out = format!("n{}", self.count);
        self.count += 1;
        self.gates.push(Gate {
            name: format!("X{}{}", if kind == GateKind::Inv { "INV" } else { "NAND" }, self.gates.len()),
            kind,
            inputs,
            output: out.clone(),
        });
        self.memo.insert((kind, key_in), out.clone());
        out
    }

    fn not(&mut self, a: &Sig) -> Sig {
        match a {
            Sig::Const(v) => Sig::Const(!v),
            Sig::Net(n) => {
                if let Some(c) = self.complement.get(n) {
                    return Sig::Net(c.clone());
                }
                let o = self.gate(GateKind::Inv, vec![n.clone()]);
                self.complement.insert(n.clone(), o.clone());
                self.complement.insert(o.clone(), n.clone());
                Sig::Net(o)
            }
        }
    }

    fn nand(&mut self, a: &Sig, b: &Sig) -> Sig {
        match (a, b) {
            (Sig::Const(false), _) | (_, Sig::Const(false)) => Sig::Const(true),
            (Sig::Const(true), x) | (x, Sig::Const(true)) => {
                let x = x.clone();
                self.not(&x)
            }
            (Sig::Net(x), Sig::Net(y)) => {
                let o = self.gate(GateKind::Nand2, vec![x.clone(), y.clone()]);
                Sig::Net(o)
            }
        }
    }

    fn and(&mut self, a: &Sig, b: &Sig) -> Sig {
        match (a, b) {
            (Sig::Const(false), _) | (_, Sig::Const(false)) => Sig::Const(false),
            (Sig::Const(true), x) | (x, Sig::Const(true)) => x.clone(),
            _ => {
                let n = self.nand(a, b);
                self.not(&n)
            }
        }
    }

    fn or(&mut self, a: &Sig, b: &Sig) -> Sig {
        match (a, b) {
            (Sig::Const(true), _) | (_, Sig::Const(true)) => Sig::Const(true),
            (Sig::Const(false), x) | (x, Sig::Const(false)) => x.clone(),
            _ => {
                let na = self.not(a);
                let nb = self.not(b);
                self.nand(&na, &nb)
            }
        }
    }

    /// A new gate pair (two inverters) that drives a copy of `a`: used where
    /// an output would otherwise be an input net or another output's net.
    fn buffer(&mut self, a: &str) -> String {
        let out1 = format!("n{}", self.count);
        self.count += 1;
        let out2 = format!("n{}", self.count);
        self.count += 1;
        for (i, o) in [(a.to_string(), out1.clone()), (out1.clone(), out2.clone())] {
            self.gates.push(Gate {
                name: format!("XINV{}", self.gates.len()),
                kind: GateKind::Inv,
                inputs: vec![i],
                output: o,
            });
        }
        out2
    }

    /// Thermometer of `bits` (least significant first): width 2^len, entry
    /// i is "value > i"; the last entry is the constant 0.
    fn thermometer(&mut self, bits: &[Sig]) -> Vec<Sig> {
        match bits.split_last() {
            None => vec![Sig::Const(false)],
            Some((m, lower)) => {
                let t = self.thermometer(lower);
                let mut out = Vec::with_capacity(2 * t.len());
                for s in &t {
                    out.push(self.or(m, s));
                }
                for s in &t {
                    out.push(self.and(m, s));
                }
                out
            }
        }
    }
}

/// An error in the decoder's shape.
#[derive(Clone, Debug, PartialEq)]
pub struct LogicError(pub String);

impl std::fmt::Display for LogicError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{}", self.0)
    }
}
impl std::error::Error for LogicError {}

fn log2_exact(v: usize, what: &str) -> Result<usize, LogicError> {
    if v < 2 || !v.is_power_of_two() {
        return Err(LogicError(format!("{what} = {v}: the decoder needs a power of two of at least 2")));
    }
    Ok(v.trailing_zeros() as usize)
}

/// Name of code bit `i` (B0 is the least significant).
pub fn bit_name(i: usize) -> String {
    format!("B{i}")
}

/// Number of code bits for `n` cells a side: codes 0..=n.
pub fn code_bits(n: usize) -> usize {
    (usize::BITS - n.leading_zeros()) as usize
}

/// The thermometer decoder of an R x C arrangement (R, C powers of two).
///
/// Inputs B0..B{k-1}; outputs RALLB{r} and RSEL{r} for every row and
/// COL{c} for c < C-1; COL{C-1} is listed in `tied_low`. Every output is
/// driven by a gate of its own.
pub fn decoder(rows: usize, cols: usize) -> Result<Netlist, LogicError> {
    let rb = log2_exact(rows, "rows")?;
    let cb = log2_exact(cols, "columns")?;
    let k = rb + cb + 1;
    debug_assert_eq!(k, code_bits(rows * cols));
    let mut b = Builder::default();
    let bits: Vec<Sig> = (0..k).map(|i| Sig::Net(bit_name(i))).collect();
    let col_t = b.thermometer(&bits[..cb]);
    let row_t = b.thermometer(&bits[cb..k - 1]);
    let top = bits[k - 1].clone();
    let rall: Vec<Sig> = row_t.iter().map(|t| b.or(&top, t)).collect();
    let mut named: Vec<(String, Sig)> = Vec::new();
    for r in 0..rows {
        let rallb = b.not(&rall[r]);
        let rsel = if r == 0 { rallb.clone() } else { b.and(&rall[r - 1], &rallb) };
        named.push((format!("RALLB{r}"), rallb));
        named.push((format!("RSEL{r}"), rsel));
    }
    let mut tied_low = Vec::new();
    for c in 0..cols {
        match &col_t[c] {
            Sig::Const(false) if c == cols - 1 => tied_low.push(format!("COL{c}")),
            s => named.push((format!("COL{c}"), s.clone())),
        }
    }
    // Each output on a gate output net of its own, renamed to the output's name.
    let inputs: Vec<String> = (0..k).map(bit_name).collect();
    let mut used: Vec<String> = Vec::new();
    let mut rename: BTreeMap<String, String> = BTreeMap::new();
    let mut outputs = Vec::new();
    for (name, sig) in named {
        let net = match sig {
            Sig::Net(n) => n,
            Sig::Const(v) => {
                return Err(LogicError(format!("output {name} is the constant {}", v as u8)));
            }
        };
        let net = if inputs.contains(&net) || used.contains(&net) { b.buffer(&net) } else { net };
        used.push(net.clone());
        rename.insert(net, name.clone());
        outputs.push(name);
    }
    // Drop gates whose output nothing uses (left by the memoised builder).
    let mut gates = b.gates;
    loop {
        let used_nets: std::collections::HashSet<String> =
            gates.iter().flat_map(|g| g.inputs.iter().cloned()).chain(rename.keys().cloned()).collect();
        let before = gates.len();
        gates.retain(|g| used_nets.contains(&g.output));
        if gates.len() == before {
            break;
        }
    }
    for (i, g) in gates.iter_mut().enumerate() {
        g.name = format!("X{}{i}", if g.kind == GateKind::Inv { "INV" } else { "NAND" });
        if let Some(n) = rename.get(&g.output) {
            g.output = n.clone();
        }
        for i in &mut g.inputs {
            if let Some(n) = rename.get(i) {
                *i = n.clone();
            }
        }
    }
    Ok(Netlist { inputs, outputs, tied_low, gates })
}

/// The local enable of the cell at (row, col): EN = NAND2(RALLB[r], NAND2(RSEL[r], COL[c])).
pub fn local_enable(rallb: bool, rsel: bool, col: bool) -> bool {
    !(rallb && !(rsel && col))
}

/// Evaluate a netlist on input values (by name): every net's value.
/// Gates may appear in any order; a net driven twice, an undriven gate
/// input or a loop is an error.
pub fn eval(nl: &Netlist, inputs: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>, LogicError> {
    let mut v: BTreeMap<String, bool> = BTreeMap::new();
    for i in &nl.inputs {
        let x = inputs.get(i).ok_or_else(|| LogicError(format!("no value for input {i}")))?;
        v.insert(i.clone(), *x);
    }
    for t in &nl.tied_low {
        v.insert(t.clone(), false);
    }
    let mut drivers: BTreeMap<&str, usize> = BTreeMap::new();
    for g in &nl.gates {
        if drivers.insert(&g.output, 1).is_some() || nl.inputs.contains(&g.output) {
            return Err(LogicError(format!("net {} driven twice", g.output)));
        }
    }
    let mut left: Vec<&Gate> = nl.gates.iter().collect();
    while !left.is_empty() {
        let before = left.len();
        left.retain(|g| {
            let ins: Option<Vec<bool>> = g.inputs.iter().map(|i| v.get(i).copied()).collect();
            match ins {
                None => true,
                Some(x) => {
                    let out = match g.kind {
                        GateKind::Inv => !x[0],
                        GateKind::Nand2 => !(x[0] && x[1]),
                    };
                    v.insert(g.output.clone(), out);
                    false
                }
            }
        });
        if left.len() == before {
            return Err(LogicError(format!(
                "gates {:?} have an undriven input or form a loop",
                left.iter().map(|g| g.name.as_str()).collect::<Vec<_>>()
            )));
        }
    }
    for o in &nl.outputs {
        if !v.contains_key(o) {
            return Err(LogicError(format!("output {o} is not driven")));
        }
    }
    Ok(v)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn code_inputs(nl: &Netlist, n: usize) -> BTreeMap<String, bool> {
        nl.inputs.iter().enumerate().map(|(i, name)| (name.clone(), (n >> i) & 1 == 1)).collect()
    }

    /// Active cells per code for every code of the word, through the local enables.
    fn active(nl: &Netlist, rows: usize, cols: usize, n: usize) -> Vec<bool> {
        let v = eval(nl, &code_inputs(nl, n)).unwrap();
        let mut out = Vec::new();
        for r in 0..rows {
            for c in 0..cols {
                out.push(local_enable(v[&format!("RALLB{r}")], v[&format!("RSEL{r}")], v[&format!("COL{c}")]));
            }
        }
        out
    }

    #[test]
    fn cell_k_is_active_exactly_when_k_below_n() {
        for (rows, cols) in [(2, 2), (8, 8), (2, 4), (4, 2), (4, 4)] {
            let nl = decoder(rows, cols).unwrap();
            let n_cells = rows * cols;
            assert_eq!(nl.inputs.len(), code_bits(n_cells));
            for n in 0..(1usize << nl.inputs.len()) {
                let a = active(&nl, rows, cols, n);
                for (k, on) in a.iter().enumerate() {
                    // codes above N saturate at N active cells
                    assert_eq!(*on, k < n.min(n_cells), "{rows}x{cols} code {n} cell {k}");
                }
            }
        }
    }

    #[test]
    fn outputs_are_gate_driven_and_distinct() {
        for (rows, cols) in [(2, 2), (8, 8)] {
            let nl = decoder(rows, cols).unwrap();
            assert_eq!(nl.tied_low, vec![format!("COL{}", cols - 1)]);
            assert_eq!(nl.outputs.len(), 2 * rows + cols - 1);
            for o in &nl.outputs {
                let drivers: Vec<&Gate> = nl.gates.iter().filter(|g| &g.output == o).collect();
                assert_eq!(drivers.len(), 1, "{o} must be driven by exactly one gate");
                assert!(!nl.inputs.contains(o));
            }
        }
    }

    #[test]
    fn slice_decoder_is_small() {
        let nl = decoder(2, 2).unwrap();
        assert_eq!(nl.inputs, vec!["B0", "B1", "B2"]);
        assert!(nl.gates.len() <= 10, "{} gates", nl.gates.len());
    }

    #[test]
    fn every_gate_output_is_used() {
        for (rows, cols) in [(2, 2), (8, 8)] {
            let nl = decoder(rows, cols).unwrap();
            for g in &nl.gates {
                assert!(
                    nl.outputs.contains(&g.output) || nl.gates.iter().any(|h| h.inputs.contains(&g.output)),
                    "{} drives nothing",
                    g.name
                );
            }
        }
    }

    #[test]
    fn bad_shapes_are_errors() {
        assert!(decoder(3, 2).is_err());
        assert!(decoder(2, 1).is_err());
        assert!(decoder(0, 8).is_err());
    }

    #[test]
    fn eval_rejects_loops_and_double_drivers() {
        let g = |name: &str, kind, ins: &[&str], out: &str| Gate {
            name: name.into(),
            kind,
            inputs: ins.iter().map(|s| s.to_string()).collect(),
            output: out.into(),
        };
        let looped = Netlist {
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
            tied_low: vec![],
            gates: vec![g("X0", GateKind::Nand2, &["A", "Y"], "Z"), g("X1", GateKind::Inv, &["Z"], "Y")],
        };
        let inp: BTreeMap<String, bool> = [("A".to_string(), true)].into();
        assert!(eval(&looped, &inp).is_err());
        let twice = Netlist {
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
            tied_low: vec![],
            gates: vec![g("X0", GateKind::Inv, &["A"], "Y"), g("X1", GateKind::Inv, &["A"], "Y")],
        };
        assert!(eval(&twice, &inp).is_err());
    }

    #[test]
    fn code_bits_counts_the_word() {
        assert_eq!(code_bits(4), 3);
        assert_eq!(code_bits(64), 7);
    }
}
