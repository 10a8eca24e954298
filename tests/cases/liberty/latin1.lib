/* the comment holds café, written in Latin-1 */
library (latin) {
    comment : "rÃ©sumÃ© µm";
    cell (demo_inv) { area : 3.75; }
}
