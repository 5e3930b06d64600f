//! A differential pair as one object: two legs drawn together, checked against the stated limit.
//!
//! Inside a cell the pair patterns are the fan and the twist:
//! - fan: the pins' vias side by side on one Metal1 track, each leg running outward to its
//!   device by the same length (the order P left of N holds);
//! - twist: where the legs must cross (cml_buf's output, A drives Y_N), each leg climbs its
//!   device's Metal1 strip to its own track, runs across on Metal1 under the other leg's Metal2
//!   and changes layer once, on a diagonal pair of Via1s; the legs' lengths and via counts stay
//!   equal because the leg that turns one track higher runs one track less on Metal2.
//! - cross: a cross-coupled pair (cml_latch's hold pair), each leg from its drains to the other
//!   side's gate. Each leg runs on Metal1 over its drains, changes to Metal3 at its own column of a
//!   twist, runs on under the other leg and comes down on Metal2 to its gate; the leg whose Metal3
//!   track is lower climbs further on Metal2 at the twist and less at its gate, so both legs keep
//!   equal lengths and four vias each.
//! A bend (a pair turning a corner) makes its outer leg 0.42 + 0.48 um longer, so the router only
//! accepts bends in cancelling pairs; no cell needs one, and `Pair::check` refuses any that do not
//! cancel through the length limit.

use crate::grid::{Node, RouteError, Router};
use crate::{PAIR_LENGTH_MISMATCH_NM, PAIR_VIA_MISMATCH};

/// One leg: its nodes in order from the device terminal to the pin; `branches` are further paths
/// of the leg's net (a cross leg's risers from its other drains), drawn but not counted.
#[derive(Debug, Clone, PartialEq)]
pub struct Leg {
    pub net: String,
    pub path: Vec<Node>,
    pub branches: Vec<Vec<Node>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub name: String,
    pub p: Leg,
    pub n: Leg,
    pub twists: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PairReport {
    pub name: String,
    pub length_nm: (i64, i64),
    pub vias: (i64, i64),
    pub twists: u32,
}

impl Leg {
    pub fn length(&self, pitch_x: i64, pitch_y: i64) -> i64 {
        self.path
            .windows(2)
            .filter(|w| w[0].m == w[1].m)
            .map(|w| (w[0].c - w[1].c).abs() * pitch_x + (w[0].r - w[1].r).abs() * pitch_y)
            .sum()
    }
    pub fn vias(&self) -> i64 {
        self.path.windows(2).filter(|w| w[0].m != w[1].m).count() as i64
    }
}

/// A straight run: from `from` to `to` on one metal, node by node.
pub fn run(from: Node, to: Node) -> Vec<Node> {
    assert!(from.m == to.m && (from.c == to.c || from.r == to.r));
    let (dc, dr) = ((to.c - from.c).signum(), (to.r - from.r).signum());
    let mut out = vec![from];
    let mut at = from;
    while at != to {
        at = Node::new(at.m, at.c + dc, at.r + dr);
        out.push(at);
    }
    out
}

fn join(parts: &[Vec<Node>]) -> Vec<Node> {
    let mut out: Vec<Node> = Vec::new();
    for p in parts {
        for n in p {
            if out.last() != Some(n) {
                out.push(*n);
            }
        }
    }
    out
}

impl Pair {
    /// Fan: pins on Metal2 at columns `pin` (P) and `pin + 1` (N) from row `pin_row` to `via_row`,
    /// vias side by side on Metal1 track `via_row`, then out to `p_col` and `n_col`.
    pub fn fan(name: &str, nets: (&str, &str), pin: i64, pin_row: i64, via_row: i64, p_col: i64, n_col: i64) -> Pair {
        let leg = |net: &str, col: i64, to: i64| Leg {
            net: net.into(),
            path: join(&[run(Node::new(0, to, via_row), Node::new(0, col, via_row)), run(Node::new(1, col, via_row), Node::new(1, col, pin_row))]),
            branches: Vec::new(),
        };
        Pair { name: name.into(), p: leg(nets.0, pin, p_col), n: leg(nets.1, pin + 1, n_col), twists: 0 }
    }

    /// Twist: P's device strip at column `p_dev`, N's at `n_dev`, with P's strip right of N's;
    /// both start on Metal1 at `start_row`. P turns across on track `row`, N on `row + 1`; pins on
    /// Metal2 at `pin` (P) and `pin + 1` (N), up to `pin_top`.
    pub fn twist(name: &str, nets: (&str, &str), p_dev: i64, n_dev: i64, start_row: i64, row: i64, pin: i64, pin_top: i64) -> Pair {
        let leg = |net: &str, dev: i64, turn: i64, col: i64| Leg {
            net: net.into(),
            path: join(&[
                run(Node::new(0, dev, start_row), Node::new(0, dev, turn)),
                run(Node::new(0, dev, turn), Node::new(0, col, turn)),
                run(Node::new(1, col, turn), Node::new(1, col, pin_top)),
            ]),
            branches: Vec::new(),
        };
        Pair { name: name.into(), p: leg(nets.0, p_dev, row, pin), n: leg(nets.1, n_dev, row + 1, pin + 1), twists: 1 }
    }

    /// Cross: P's drains at columns `drains.0` (at or right of `pin`), N's at `drains.1` (at or left
    /// of `pin - 1`), each climbing from `start_row` to Metal1 track `row`; P's gate contact at
    /// `gates.0` (left of `pin - 1`), N's at `gates.1`, which must be `pin + 1`, both on track
    /// `gate_row`. P runs on Metal1 from its farthest drain to `pin`, goes on Metal2 to Metal3 track
    /// `turn.0`, runs left to its gate and comes down on Metal2; N runs on Metal1 from its farthest
    /// drain to `pin - 1`, on Metal2 to Metal3 track `turn.1`, right to `pin + 1` and down.
    /// Each leg's path runs from its gate to its farthest drain; its nearer drains are branches.
    #[allow(clippy::too_many_arguments)]
    pub fn cross(name: &str, nets: (&str, &str), drains: (&[i64], &[i64]), gates: (i64, i64), pin: i64, start_row: i64, row: i64, turn: (i64, i64), gate_row: i64) -> Pair {
        let leg = |net: &str, gate: i64, jog: i64, track: i64, drains: &[i64], far: i64| {
            let path = join(&[
                vec![Node::new(0, gate, gate_row)],
                run(Node::new(1, gate, gate_row), Node::new(1, gate, track)),
                run(Node::new(2, gate, track), Node::new(2, jog, track)),
                run(Node::new(1, jog, track), Node::new(1, jog, row)),
                run(Node::new(0, jog, row), Node::new(0, far, row)),
                run(Node::new(0, far, row), Node::new(0, far, start_row)),
            ]);
            let branches = drains.iter().filter(|d| **d != far).map(|d| run(Node::new(0, *d, start_row), Node::new(0, *d, row))).collect();
            Leg { net: net.into(), path, branches }
        };
        let p_far = drains.0.iter().copied().max().unwrap_or(pin);
        let n_far = drains.1.iter().copied().min().unwrap_or(pin - 1);
        Pair {
            name: name.into(),
            p: leg(nets.0, gates.0, pin, turn.0, drains.0, p_far),
            n: leg(nets.1, gates.1, pin - 1, turn.1, drains.1, n_far),
            twists: 1,
        }
    }

    /// Lengths and vias of both legs; a pair past the stated limit is refused.
    pub fn check(&self, pitch_x: i64, pitch_y: i64) -> Result<PairReport, RouteError> {
        let report = PairReport {
            name: self.name.clone(),
            length_nm: (self.p.length(pitch_x, pitch_y), self.n.length(pitch_x, pitch_y)),
            vias: (self.p.vias(), self.n.vias()),
            twists: self.twists,
        };
        let dl = (report.length_nm.0 - report.length_nm.1).abs();
        let dv = (report.vias.0 - report.vias.1).abs();
        if dl > PAIR_LENGTH_MISMATCH_NM || dv > PAIR_VIA_MISMATCH {
            return Err(RouteError::Mismatch {
                pair: self.name.clone(),
                detail: format!("legs {} and {} nm long with {} and {} vias; the limit is {} nm and {} vias", report.length_nm.0, report.length_nm.1, report.vias.0, report.vias.1, PAIR_LENGTH_MISMATCH_NM, PAIR_VIA_MISMATCH),
            });
        }
        Ok(report)
    }

    /// Checks, then draws both legs.
    pub fn draw(&self, router: &mut Router) -> Result<PairReport, RouteError> {
        let report = self.check(router.tech.pitch_x, router.tech.pitch_y)?;
        for leg in [&self.p, &self.n] {
            router.draw_path(&leg.path, &leg.net)?;
            for b in &leg.branches {
                router.draw_path(b, &leg.net)?;
            }
        }
        Ok(report)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_twist_keeps_lengths_and_vias_equal() {
        let t = Pair::twist("Y", ("Y", "Y_N"), 12, 7, 4, 7, 9, 9);
        let r = t.check(480, 420).unwrap();
        assert_eq!(r.length_nm.0, r.length_nm.1);
        assert_eq!(r.vias, (1, 1));
        assert_eq!(r.twists, 1);
    }

    #[test]
    fn a_cross_keeps_lengths_and_vias_equal() {
        // cml_latch's hold pair: p drains 9 and 13, n drains 0 and 4, gates 3 and 10
        let c = Pair::cross("Q", ("Q", "Q_N"), (&[9, 13], &[0, 4]), (3, 10), 9, 4, 8, (7, 6), 5);
        let r = c.check(480, 420).unwrap();
        assert_eq!(r.length_nm.0, r.length_nm.1);
        assert_eq!(r.vias, (4, 4));
        assert_eq!(c.p.branches.len(), 1);
        assert_eq!(c.n.branches.len(), 1);
    }

    #[test]
    fn a_lopsided_fan_is_refused() {
        // P runs 0.48 um, N 1.44 um: past the stated limit
        let f = Pair::fan("A", ("A", "A_N"), 9, 1, 5, 8, 12);
        assert!(matches!(f.check(480, 420), Err(RouteError::Mismatch { .. })));
    }

    #[test]
    fn a_balanced_fan_passes() {
        let f = Pair::fan("A", ("A", "A_N"), 9, 1, 5, 8, 11);
        let r = f.check(480, 420).unwrap();
        assert_eq!(r.length_nm.0, r.length_nm.1);
    }

    #[test]
    fn one_uncancelled_bend_is_past_the_limit() {
        // outer leg one track of each direction longer: 420 + 480 nm
        let p = Leg { net: "P".into(), path: join(&[run(Node::new(1, 1, 0), Node::new(1, 1, 3))]), branches: Vec::new() };
        let mut n = p.clone();
        n.net = "N".into();
        n.path.push(Node::new(1, 1, 4));
        n.path.insert(0, Node::new(1, 0, 0));
        let pair = Pair { name: "bend".into(), p, n, twists: 0 };
        assert!(pair.check(480, 420).is_err());
    }
}
