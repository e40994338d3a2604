//! Rule table, geometry core, GDS and Magic writers.
//!
//! - [`rules`]: the loader of tech/rules.toml (errors name the file and the key).
//! - [`geom`]: rectangles and polygons on named layers, labels and ports, cells, instances.
//! - [`gds`]: GDS writer (gds21), byte-reproducible.
//! - [`mag`]: Magic .mag writer for the sky130A tech.
//! - [`worst`]: the one way a worst, least or greatest value is taken (gc-geom and gc-cells).

pub mod gds;
pub mod geom;
pub mod mag;
pub mod rules;
pub mod worst;

pub use geom::{Cell, Geometry, Instance, Label, Library, PinDir, PinUse, Port, Rect, Shape, Transform};
pub use rules::{Tech, TechError};
