//! A grid router on Metal1 to Metal5 for the CML template: tracks every 0.48 um in x and 0.42 um
//! in y. Single nets are routed by A* between the pieces the compactor drew; a differential pair is
//! one object whose two legs are drawn together (see `pair`), with the mismatch limit below.

pub mod grid;
pub mod pair;
pub mod tech;

pub use grid::{Node, RouteError, Router};
pub use pair::{Leg, Pair, PairReport};
pub use tech::Tech;

/// The pair's stated mismatch limit, which the pair check reads: legs differ by at most this much
/// in length (nm) ...
pub const PAIR_LENGTH_MISMATCH_NM: i64 = 240;
/// ... and by this many vias.
pub const PAIR_VIA_MISMATCH: i64 = 0;
/// Legs may leave adjacent tracks this close to a pin (nm).
pub const PAIR_PIN_ESCAPE_NM: i64 = 1000;
