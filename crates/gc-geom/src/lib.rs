//! Rule table, geometry core, GDS and Magic writers.
